* First 2/3 cell of the multi-modulus divider, CML, with its CMOS output
.subckt mmd_cml inp inn p modin out ibias vdd vss

* bias
* The clock pairs carry the latch current with their sources on vss and their gates biased from this diode, because a tail device does not fit under two stacked pairs at 1.14 V.
* 50 uA, so each clock device with 3 times its width carries 150 uA at rest and about 350 uA at the clock peak
XMB ibias ibias vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XCB ibias vss cap_cmim w=6u l=6u

* input coupling
* about 100 fF, so most of the tank swing reaches the 3 um clock gates
XCP inp ckp cap_cmim w=8u l=8u
XCN inn ckn cap_cmim w=8u l=8u
* 20 kohm, corner near 80 MHz
XRP ckp ibias vss rppd w=0.5u l=40u b=0
XRN ckn ibias vss rppd w=0.5u l=40u b=0

* Q master, transparent while the clock is low
* Every latch has 1.4 kohm loads (about 0.45 V swing), 3 um clock and data devices, and a 4 um cross pair, since 2 um did not hold its state.
XRQM1 vdd qmp vss rppd w=0.5u l=2.5u b=0
XRQM2 vdd qmn vss rppd w=0.5u l=2.5u b=0
XQM1 sq1 ckn vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XQM2 hq1 ckp vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XQM3 qmn qsn sq1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XQM4 qmp qsp sq1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XQM5 qmn qmp hq1 vss sg13_lv_nmos w=4u l=0.13u ng=2
XQM6 qmp qmn hq1 vss sg13_lv_nmos w=4u l=0.13u ng=2

* swallow: forces the master high in the first high cycle
* XQM7 with its switch XQM8 is about twice as strong as XQM4, so it takes most of the track current when M and x are both high and outvotes the toggle.
XQM7 qmn msp fq vss sg13_lv_nmos w=12u l=0.13u ng=6
XQM8 fq x sq1 vss sg13_lv_nmos w=12u l=0.13u ng=6

* Q slave, transparent while the clock is high
XRQS1 vdd qsp vss rppd w=0.5u l=2.5u b=0
XRQS2 vdd qsn vss rppd w=0.5u l=2.5u b=0
XQS1 sq2 ckp vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XQS2 hq2 ckn vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XQS3 qsn qmp sq2 vss sg13_lv_nmos w=3u l=0.13u ng=2
XQS4 qsp qmn sq2 vss sg13_lv_nmos w=3u l=0.13u ng=2
XQS5 qsn qsp hq2 vss sg13_lv_nmos w=4u l=0.13u ng=2
XQS6 qsp qsn hq2 vss sg13_lv_nmos w=4u l=0.13u ng=2

* M master, tracks not Q
XRMM1 vdd mmp vss rppd w=0.5u l=2.5u b=0
XRMM2 vdd mmn vss rppd w=0.5u l=2.5u b=0
XMM1 sm1 ckn vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMM2 hm1 ckp vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMM3 mmn qsn sm1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XMM4 mmp qsp sm1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XMM5 mmn mmp hm1 vss sg13_lv_nmos w=4u l=0.13u ng=2
XMM6 mmp mmn hm1 vss sg13_lv_nmos w=4u l=0.13u ng=2

* M slave
XRMS1 vdd msp vss rppd w=0.5u l=2.5u b=0
XRMS2 vdd msn vss rppd w=0.5u l=2.5u b=0
XMS1 sm2 ckp vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMS2 hm2 ckn vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMS3 msn mmp sm2 vss sg13_lv_nmos w=3u l=0.13u ng=2
XMS4 msp mmn sm2 vss sg13_lv_nmos w=3u l=0.13u ng=2
XMS5 msn msp hm2 vss sg13_lv_nmos w=4u l=0.13u ng=2
XMS6 msp msn hm2 vss sg13_lv_nmos w=4u l=0.13u ng=2

* CML to CMOS
* 200 uA tail, 4 times the bias diode
XA1 na qsp ta vss sg13_lv_nmos w=2u l=0.13u ng=2
XA2 nb qsn ta vss sg13_lv_nmos w=2u l=0.13u ng=2
XA3 na na vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XA4 nb na vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XAT ta ibias vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XB1N nc nb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XB1P nc nb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
* out clocks the next cell, about 20 fF
XB2N out nc vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XB2P out nc vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2

* modulus input, held while Q is high
* The latch closes on the edge that makes the next cell move modin, so it keeps the old value for the swallow. It is clocked from the converter's inner nodes to open early.
XL1 la modin vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XL2 la p vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XL3 lb nb la vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XL4 lb nc lc vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XL5 lc modin ld vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XL6 ld p vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* x drives the 12 um swallow switch
XXN x lb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XXP x lb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2

* wire estimates
CW1 ckp vss 3f
CW2 ckn vss 3f
CW3 qmp vss 2f
CW4 qmn vss 2f
CW5 qsp vss 3f
CW6 qsn vss 3f
CW7 mmp vss 2f
CW8 mmn vss 2f
CW9 msp vss 2f
CW10 msn vss 2f
CW11 x vss 2f
.ends
