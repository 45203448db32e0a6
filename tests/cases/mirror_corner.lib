* mirror_corner.lib  Corner sections in the kit's form, for the corner reader
.LIB hbt_typ
.param vbic_is = 1.0
.param vbic_ibei = 1.0
.param vbic_re = 1.0
.include sg13g2_hbt_mod.lib
.ENDL hbt_typ

.LIB hbt_wcs
.param vbic_is = 0.74
.param vbic_ibei = 1.33
.param vbic_re = 1.27
.include sg13g2_hbt_mod.lib
.ENDL hbt_wcs

.LIB hbt_garbled
.param vbic_is = low
.ENDL hbt_garbled
