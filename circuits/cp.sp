* cp: 500 uA switched charge pump with a replica loop that matches up to down
.subckt cp up upb dn dnb vp ibias vdd vss

* bias input, 50 uA
XMB ibias ibias vss vss sg13_lv_nmos w=5.2u l=0.5u ng=1 ; 4% wider than a tenth of XMN, for 500 uA at vp = 0.6 V
XCB ibias vss cap_cmim w=50u l=50u ; 3.75 pF of bias decoupling
XDB vss ibias vss vss sg13_lv_nmos w=50u l=20u ng=5 ; holds ibias against the ns kick when dn turns on

* down path, 10 times ibias
XMN ns ibias vss vss sg13_lv_nmos w=50u l=0.5u ng=10 ; 500 uA, short to keep its channel charge small
XSN vp dn ns vss sg13_lv_nmos w=40u l=0.13u ng=8 ; same width as XSP so the gate kicks cancel
XCN ns vss cap_cmim w=12u l=12u ; balances the charge that ps returns to vp at turn-on

* up path
* Short, wide devices keep the up current within 2% of down up to vp = 0.9 V at the slow corner.
* Their poor output resistance is taken out by the replica loop below.
XMP ps pg vdd vdd sg13_lv_pmos w=350u l=0.3u ng=70 ; 500 uA with pg above the amplifier tail
XSP vp upb ps vdd sg13_lv_pmos w=40u l=0.13u ng=8 ; small drop at vp = 0.9 V

* replica, one tenth, switches held on
XMNR nr ibias vss vss sg13_lv_nmos w=5u l=0.5u ng=1 ; a tenth of XMN
XSNR rep vdd nr vss sg13_lv_nmos w=4u l=0.13u ng=1 ; a tenth of XSN
XMPR pr pg vdd vdd sg13_lv_pmos w=35u l=0.3u ng=7 ; a tenth of XMP
XSPR rep vss pr vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; a tenth of XSP

* replica amplifier
* It sets pg so that the replica node follows vp, so the up current equals the
* down current at whatever vp is. A 1 uA tail and the large pg capacitance keep
* the loop slow and stable. It settles in 30 to 40 ns.
XMT tail ibias vss vss sg13_lv_nmos w=0.4u l=2u ng=1 ; 1 uA tail
XA1 da rep tail vss sg13_lv_nmos w=20u l=0.5u ng=4 ; weak inversion, works down to vp = 0.3 V
XA2 pg vp tail vss sg13_lv_nmos w=20u l=0.5u ng=4
XL1 da da vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ; low gate voltage keeps XA1 out of triode at vp = 0.9 V
XL2 pg da vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XCP vdd pg cap_cmim w=50u l=50u ; dominant pole of the replica loop, with XDP
XDP vdd pg vdd vdd sg13_lv_pmos w=50u l=20u ng=5 ; about 11 pF, holds pg against the ps kick

* wire estimates
CWN ns vss 5f
CWP ps vss 5f
CWB ibias vss 10f

.ends cp
