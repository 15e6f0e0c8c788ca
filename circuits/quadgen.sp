* quadgen: divide-by-2 and the four lane buffers, drawn as one cell

.subckt quadgen inp inn ck0 ck90 ck180 ck270 ib_div ib_lane0 ib_lane1 ib_lane2 ib_lane3 vdd vss

Xdiv inp inn i ib q qb ib_div vdd vss div2

* lanes
* Every div2 output drives the inp of one lane and the inn of another, so the four phases
* see the same load.
Xlane0 i ib ck0 ib_lane0 vdd vss lanebuf
Xlane1 q qb ck90 ib_lane1 vdd vss lanebuf
Xlane2 ib i ck180 ib_lane2 vdd vss lanebuf
Xlane3 qb q ck270 ib_lane3 vdd vss lanebuf

.ends quadgen
