* ------------------------------------------------------------------
* lna_drive.inc  LNA with its supply, enable and trim pins
* ------------------------------------------------------------------
Xdut    in    out vdd 0 en trim1 trim0 lna
Vsupply vdd   0   dc {vdd}
Ven     en    0   dc {vdd}
Vtrim1  trim1 0   dc 0
Vtrim0  trim0 0   dc 0
