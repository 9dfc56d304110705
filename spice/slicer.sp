* NEWTAP slicer: StrongARM input stage with a biased tail, and a clocked latch stage
.subckt slicer inp inn clk p q itail sgn avdd avss

* clock buffer, reset while clk is high
XMci1 clkb clk avss avss sg13_lv_nmos w=0.5u l=0.13u
XMcp1 clkb clk avdd avdd sg13_lv_pmos w=1u l=0.13u

* end of evaluation
* Once the latch stage has decided, done precharges P and Q again and cuts both tails for the
* rest of the low phase. P and Q then never fall below about 0.45 V, so the trim cascodes keep
* the unit drains at their bias; a unit drain pulled to 0 V recovers over tens of ns through
* the pF-level triode capacitance of the long units and drags the trim current with it.
XMo1 dn1 xp avdd avdd sg13_lv_pmos w=1u l=0.13u
XMo2 xpqn xq dn1 avdd sg13_lv_pmos w=1u l=0.13u
XMo3 xpqn xp avss avss sg13_lv_nmos w=0.3u l=0.13u
XMo4 xpqn xq avss avss sg13_lv_nmos w=0.3u l=0.13u
XMd1 done xpqn avdd avdd sg13_lv_pmos w=0.5u l=0.13u
XMd2 done doneb avdd avdd sg13_lv_pmos w=0.5u l=0.13u
XMd3 done xpqn nd1 avss sg13_lv_nmos w=0.5u l=0.13u
XMd4 nd1 doneb avss avss sg13_lv_nmos w=0.5u l=0.13u
XMd5 doneb clkb avdd avdd sg13_lv_pmos w=0.5u l=0.13u
XMd6 doneb done avdd avdd sg13_lv_pmos w=0.5u l=0.13u
XMd7 doneb clkb nd2 avss sg13_lv_nmos w=0.5u l=0.13u
XMd8 nd2 done avss avss sg13_lv_nmos w=0.5u l=0.13u
* done on top: ng1 sits at avdd through reset; with clk on top it floated near 0.2 to 0.4 V
XMg2 ng1 done avdd avdd sg13_lv_pmos w=2u l=0.13u
XMg1 gpq clk ng1 avdd sg13_lv_pmos w=2u l=0.13u
XMg3 gpq clk avss avss sg13_lv_nmos w=1u l=0.13u
XMg4 gpq done avss avss sg13_lv_nmos w=1u l=0.13u
* 2 um: turns the 8 um latch tail on as early as 0.5 um turned on 2 um
XMg5 gtl gpq avss avss sg13_lv_nmos w=2u l=0.13u
XMg6 gtl gpq avdd avdd sg13_lv_pmos w=1u l=0.13u

* tail mirror, 20 uA
* The tail runs through the reset devices for the whole high phase, so the pair current is
* settled when evaluation starts; the series switch only stops it after the decision, for power.
* 40/2 in weak inversion leaves the pair 0.1 V at ss and matches its diode to about 1.4%,
* which the trim step sees through gm.
XMtd itail itail avss avss sg13_lv_nmos w=40u l=2u ng=4
XMt ct itail avss avss sg13_lv_nmos w=40u l=2u ng=4
XMts cs doneb ct avss sg13_lv_nmos w=4u l=0.13u

* input pair
* 5/2 puts gm/Id near 11.5 /V at typical (14 at ss): moderate inversion keeps the step at a
* 34 mV lock within 5% of the centre step, and L = 2 um lowers Vgs by 40 mV against L = 1 um
* at the same gm/Id, which the tail needs at 0.54 V common mode. 1.7 mV sigma.
XM1 p inp cs avss sg13_lv_nmos w=5u l=2u ng=1
XM2 q inn cs avss sg13_lv_nmos w=5u l=2u ng=1

* P and Q reset and equaliser
* P and Q carry the pair and trim currents through reset, about 13 uA, so they sit
* 20 to 40 mV below avdd. The equaliser removes the difference that the trim code makes.
XMrp p gpq avdd avdd sg13_lv_pmos w=1u l=0.13u
XMrq q gpq avdd avdd sg13_lv_pmos w=1u l=0.13u
* 2 um (from 1 um): the P-Q difference that the trim code leaves at the end of reset adds to
* the clocked step; 1, 2, 3 um give 1.050, 1.031, 1.012 times the static step at ss, and at
* 3 um the steps at +-34 mV stand 5.2% above the lower centre step
XMeq p gpq q avdd sg13_lv_pmos w=2u l=0.13u

* latch stage
* P and Q hold xp and xq low until they fall through about 0.6 V. The latch is powered by its
* own clocked tail, so it decides within a few hundred ps of that point, while the pair and the
* trim sinks still carry their static currents. A StrongARM latch at a 20 uA tail decides
* only near P = 0.3 V, where neither does.
* 8 um for the wider latch below: 2 um under it delays the decision and raises the step
XMlt tl gtl avdd avdd sg13_lv_pmos w=8u l=0.13u
* holds the latch tail at 0 V while the latch is off; left open it floated at 0.2 to 0.4 V
XMlz tl gtl avss avss sg13_lv_nmos w=0.3u l=0.13u
* 8/0.26: at 0.13 um the kit's length draw passed to the input nearly whole; 1.5 mV sigma
XMlp1 xp xq tl avdd sg13_lv_pmos w=8u l=0.26u
XMlp2 xq xp tl avdd sg13_lv_pmos w=8u l=0.26u
* sized with XMhp and XMhq, so the latch trips at the same P and Q
XMln1 xp xq avss avss sg13_lv_nmos w=2u l=0.13u
XMln2 xq xp avss avss sg13_lv_nmos w=2u l=0.13u
* 2/0.13: 7.7 mV threshold sigma, which reaches the input at 0.35 of its size at ff; 0.5 um
* passed 15 mV at 0.5. Wider or longer devices load P and Q and raise the step.
XMhp xp p avss avss sg13_lv_nmos w=2u l=0.13u
XMhq xq q avss avss sg13_lv_nmos w=2u l=0.13u

* NAND SR latch, holds the sign through reset
XMip xpb xp avss avss sg13_lv_nmos w=0.5u l=0.13u
XMjp xpb xp avdd avdd sg13_lv_pmos w=0.5u l=0.13u
XMiq xqb xq avss avss sg13_lv_nmos w=0.5u l=0.13u
XMjq xqb xq avdd avdd sg13_lv_pmos w=0.5u l=0.13u
XMa1 sgn xpb avdd avdd sg13_lv_pmos w=0.5u l=0.13u
XMa2 sgn sgnb avdd avdd sg13_lv_pmos w=0.5u l=0.13u
XMa3 sgn xpb na avss sg13_lv_nmos w=0.5u l=0.13u
XMa4 na sgnb avss avss sg13_lv_nmos w=0.5u l=0.13u
XMb1 sgnb xqb avdd avdd sg13_lv_pmos w=0.5u l=0.13u
XMb2 sgnb sgn avdd avdd sg13_lv_pmos w=0.5u l=0.13u
XMb3 sgnb xqb nb avss sg13_lv_nmos w=0.5u l=0.13u
XMb4 nb sgn avss avss sg13_lv_nmos w=0.5u l=0.13u

.ends slicer
