# d[7:0] and ck2 face ser8to2 on the right edge, d[0] lowest, on M4 tracks
set die [[ord::get_db_block] getDieArea]
set depth 0.084
set right [expr {[ord::dbu_to_microns [$die xMax]] - $depth / 2}]
set track 0.048
set middle [expr {0.012 + $track * round([ord::dbu_to_microns [$die yMax]] / 2 / $track)}]

foreach {pin tracks} {
    {d[0]} -80
    {d[1]} -60
    {d[2]} -40
    {d[3]} -20
    ck2      0
    {d[4]}  20
    {d[5]}  40
    {d[6]}  60
    {d[7]}  80
} {
    place_pin -pin_name $pin -layer M4 -location [list $right [expr {$middle + $tracks * $track}]] \
        -pin_size [list $depth 0.024]
}
