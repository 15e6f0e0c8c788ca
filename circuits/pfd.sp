* pfd: tri-state phase-frequency detector with a delayed reset and a hold input
.subckt pfd ref fb hold up upb dn dnb vdd vss

* detector flip-flops
XFU qu qub ref vdd rstb vdd vss sg13g2_dfrbp_1
XFD qd qdb fb vdd rstb vdd vss sg13g2_dfrbp_1

* switch drivers
* upb comes one stage later than dn and drives the larger gate, so dn gets a slow
* hand-sized inverter. Both switch edges then meet within 10 ps at every corner.
XIU1 up qub vdd vss sg13g2_inv_2 ; drives the reset NAND
XIU2 upb qu vdd vss sg13g2_inv_4 ; drives the 40 um PMOS switch
XIDP dn qdb vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=1
XIDN dn qdb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XID2 dnb qd vdd vss sg13g2_inv_2 ; complement for the port, unloaded in the pump

* reset once both switches are on, about 150 ps
* hold keeps both flip-flops cleared, so the pump stays off and vp settles on the divider.
XRA both up dn vdd vss sg13g2_nand2_1
XRD late both vdd vss sg13g2_inv_1 ; one stage, 160 ps with XRA and XRN at typical
XRN rstb hold late vdd vss sg13g2_nor2_1

* wire estimates
CWU upb vss 10f
CWD dn vss 10f
CWR rstb vss 5f

.ends pfd
