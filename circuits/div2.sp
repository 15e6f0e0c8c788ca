* div2: CML master-slave divide-by-2 with quadrature outputs

.subckt div2 inp inn i ib q qb ibias vdd vss

* clock bias
* The replica is one clock device scaled 1:15 over 30 times the shared tail resistor, which
* carries two devices' current, so the ibias node is the clock common mode that gives
* 0.75 mA per device at rest.
XMref ibias ibias rs vss sg13_lv_nmos w=2.4u l=0.2u
XRref rs vss vss rppd w=0.5u l=4.6u b=0 $ 2.4 kohm, 30 times the tail resistor
XCbias ibias vss cap_cmim w=12u l=12u $ 216 fF, holds the clock common mode

* clock coupling
* The tank sits at vdd, well above a usable gate bias, so the clock is AC coupled.
XCcp inp ckp cap_cmim w=14u l=14u $ 294 fF, about 70% of the tank swing reaches the gates
XCcn inn ckn cap_cmim w=14u l=14u
XRckp ibias ckp vss rppd w=0.5u l=5u b=0 $ 2.6 kohm, short settling, light tank load
XRckn ibias ckn vss rppd w=0.5u l=5u b=0

* master latch, transparent while ckp is high
XRmp vdd i vss rppd w=2u l=3.1u b=0 $ 400 ohm, 0.5 V swing at slow for the lane inputs
XRmn vdd ib vss rppd w=2u l=3.1u b=0
XMms1 ib qb sm vss sg13_lv_nmos w=16u l=0.13u ng=8 $ full steering on 0.5 V
XMms2 i q sm vss sg13_lv_nmos w=16u l=0.13u ng=8
XMml1 ib i hm vss sg13_lv_nmos w=16u l=0.13u ng=8 $ loop gain above 1 at slow
XMml2 i ib hm vss sg13_lv_nmos w=16u l=0.13u ng=8
XMmc1 sm ckp tm vss sg13_lv_nmos w=36u l=0.2u ng=12 $ long for matching, sets the I/Q skew
XMmc2 hm ckn tm vss sg13_lv_nmos w=36u l=0.2u ng=12
* A shared resistor under each clock pair, in place of a current source, costs only
* 0.12 V at 1.14 V and makes the pair steer on the clock difference.
XRmt tm vss vss rppd w=4u l=1.2u b=0 $ 80 ohm

* slave latch, transparent while ckn is high
XRsp vdd q vss rppd w=2u l=3.1u b=0
XRsn vdd qb vss rppd w=2u l=3.1u b=0
XMss1 qb i ss vss sg13_lv_nmos w=16u l=0.13u ng=8
XMss2 q ib ss vss sg13_lv_nmos w=16u l=0.13u ng=8
XMsl1 qb q hs vss sg13_lv_nmos w=16u l=0.13u ng=8
XMsl2 q qb hs vss sg13_lv_nmos w=16u l=0.13u ng=8
XMsc1 ss ckn ts vss sg13_lv_nmos w=36u l=0.2u ng=12
XMsc2 hs ckp ts vss sg13_lv_nmos w=36u l=0.2u ng=12
XRst ts vss vss rppd w=4u l=1.2u b=0


.ends div2
