* 2/3 cell of the multi-modulus divider, TSPC, used for the three slower stages
.subckt mmd_tspc clk p modin modout out vdd vss

* Q flip-flop, D = not Q or (M and p)
* The three series PMOS of the first stage are sized up, because that stage must settle while clk is low, which lasts one input period in the second cell.
* The clocked PMOS sits next to qa, so the stack cannot share its charge onto qa when qz falls during a long clk high.
XQ1 qa1 qb vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2
XQ2 qa2 qz qa1 vdd sg13_lv_pmos w=2.5u l=0.13u ng=2
XQ3 qa clk qa2 vdd sg13_lv_pmos w=2.5u l=0.13u ng=2
XQ4 qa qb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XQ5 qa qz vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XQ6 qc clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XQ7 qc qa qd vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XQ8 qd clk vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XQ9 qb qc vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XQ10 qb qc qe vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XQ11 qe clk vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1

* M flip-flop, D = modin and not Q
* smaller than the Q flip-flop, because M is not read until the next edge
XM1 ma1 modin vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XM2 ma1 qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XM3 ma clk ma1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XM4 ma modin ma2 vss sg13_lv_nmos w=1u l=0.13u ng=1
XM5 ma2 qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM6 mc clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM7 mc ma md vss sg13_lv_nmos w=1u l=0.13u ng=1
XM8 md clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM9 mb mc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM10 mb mc me vss sg13_lv_nmos w=1u l=0.13u ng=1
XM11 me clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* swallow enable, qz = M and p
XZ1 pb p vdd vss sg13g2_inv_1
XZ2 qz mb pb vdd vss sg13g2_nor2_1

* outputs
XO1 modout mb vdd vss sg13g2_inv_1
* out clocks the next cell, about 15 fF
XO2N out qb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XO2P out qb vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2

* wire estimates
CW1 clk vss 3f
CW2 qb vss 2f
CW3 out vss 2f
CW4 modout vss 2f
.ends
