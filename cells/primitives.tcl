# ------------------------------------------------------------------
# primitives.tcl  Parameter sets of the signed-off primitive cells
# ------------------------------------------------------------------

set stelix_cells {
    {npn_pair npn13G2  1 0.9 1}
    {npn_pair npn13G2  4 0.9 2}
    {npn_pair npn13G2l 2 2.5 1}
    {hbt_mirror npn13G2 1 0.9 1}
    {hbt_mirror npn13G2 2 0.9 4}
    {guard_ring {0 0 10 6} 1.0 ntap well}
    {spiral 4 2.1 26 1}
    {spiral 5 2.1 60 2}
    {spiral 5 2.1 66 3}
    {rppd_ladder 1 4 8}
    {rppd_ladder 2 10 16 {13 14 15}}
    {cmim_array 7 7 1 4 1}
    {cmim_array 10 10 4 4 1}
    {pad 60 1}
    {pad 80 1}
    {pad 80 0}
}
