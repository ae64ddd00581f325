* GATES
.subckt clockgen_inv a y vdd vss wn=0.3u wp=0.6u l=0.13u ng=1
xmn y a vss vss sg13_lv_nmos w={wn} l={l} ng={ng}
xmp y a vdd vdd sg13_lv_pmos w={wp} l={l} ng={ng}
.ends clockgen_inv

* In both stacked gates the input that turns its device off first goes next
* to the rail, so the inner node follows the output when the other turns off.
* The capacitor holds the inner node within 50 mV of the rail when the
* order is reversed, as during power-up.
.subckt clockgen_nand a b y vdd vss wn=0.3u wp=0.4u
xmn1 y a mid vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmn2 mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmp1 y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xmp2 y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xcm mid vss cap_cmim w=2.2u l=2.2u                       $ 7 fF
.ends clockgen_nand

.subckt clockgen_nor a b y vdd vss wn=0.3u wp=0.6u
xmn1 y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmn2 y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmp1 mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xmp2 y b mid vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xcm mid vss cap_cmim w=2.2u l=2.2u                       $ 7 fF
.ends clockgen_nor

* Delay element: a minimum inverter charging a MIM capacitor, then a
* restoring inverter. The capacitor swamps the kick through the first
* inverter's gate-drain capacitance, and the restoring inverter is fed by an
* edge slower than its own. The output carries a capacitor because the
* stacked gate it feeds couples its inner node's steps back onto it.
.subckt clockgen_delay a y vdd vss c=5u
xi1 a m vdd vss clockgen_inv wn=0.15u wp=0.45u
xcm m vss cap_cmim w={c} l={c}
xi2 m y vdd vss clockgen_inv wn=0.6u wp=1.2u
xcy y vss cap_cmim w=2.2u l=2.2u                         $ 7 fF
.ends clockgen_delay

* Phase and complement pair from the complement sb. The phase has one stage
* more than its complement, and the tapers are chosen so the two arrive
* together. The taper is 2 into the last stage, and each inner node carries a
* capacitor, so the last stage's gate-drain capacitance cannot lift its
* input past the rails even at ss_cold. A larger pull_down_ratio weakens the
* pull-down of the complement's first stage, which delays the rise of xb alone.
.subckt clockgen_driver sb x xb vdd vss wn=1u wp=2.5u wnb=1u wpb=2.5u pull_down_ratio=2
xi1 sb xa vdd vss clockgen_inv wn={max(wn/6,0.15u)} wp={max(wp/6,0.3u)}
xi2 xa xm vdd vss clockgen_inv wn={max(wn/2,0.15u)} wp={max(wp/2,0.3u)}
xi3 xm x vdd vss clockgen_inv wn={wn} wp={wp} ng={ceil(wp/8u)}
xi4 sb xbm vdd vss clockgen_inv wn={max(wnb/pull_down_ratio,0.15u)} wp={max(wpb/2,0.3u)}
xi5 xbm xb vdd vss clockgen_inv wn={wnb} wp={wpb} ng={ceil(wpb/8u)}
xca xa vss cap_cmim w=1.6u l=1.6u                        $ 4 fF
xcm xm vss cap_cmim w=2.2u l=2.2u                        $ 7 fF
xcbm xbm vss cap_cmim w=2.2u l=2.2u
.ends clockgen_driver

* Precharge pair driver. In the drawn core pre couples about 10 fF each to
* preb and p1e. preb must not switch ahead of pre, because the node still
* held at its rail is then kicked past it. The preb path is one stage
* shorter, and its small first stage keeps it 10 to 80 ps behind pre from
* ff_cold to ss_hot. The output capacitors and wide last stages hold each
* node within 30 mV of its rail when p1e falls or the dummies kick preb.
.subckt clockgen_predrv sb x xb vdd vss
xi1 sb xa vdd vss clockgen_inv wn=0.3u wp=0.6u
xi2 xa xm vdd vss clockgen_inv wn=0.9u wp=1.8u
xi3 xm x vdd vss clockgen_inv wn=2.9u wp=7.6u           $ 85 to 200 ps on pre, ff_cold to ss_hot
xi4 sb xbm vdd vss clockgen_inv wn=0.3u wp=0.6u         $ sets the lag of preb
xi5 xbm xb vdd vss clockgen_inv wn=2.8u wp=6u
xca xa vss cap_cmim w=1.6u l=1.6u                        $ 4 fF
xcm xm vss cap_cmim w=2.2u l=2.2u                        $ 7 fF
xcbm xbm vss cap_cmim w=2.2u l=2.2u                      $ 7 fF
xcx x vss cap_cmim w=4.2u l=4.2u                         $ 26 fF against the 10 fF from p1e
xcxb xb vss cap_cmim w=3u l=3u                           $ 13 fF
.ends clockgen_predrv

.subckt clockgen clk p1 p1b p1e p1eb pre preb p1d p1db p2 p2b p2e p2eb pc pcb vdd vss

* CLOCK INPUT
* The bench clock has 100 ps edges, so the first inverter's output carries a
* capacitor many times its own gate-drain capacitance.
xin1 clk ckb vdd vss clockgen_inv wn=0.3u wp=0.6u      ; light load on the 50 ohm source
xcin ckb vss cap_cmim w=1.6u l=1.6u                     $ 4 fF
xin2 ckb ck vdd vss clockgen_inv wn=0.6u wp=1.2u
xcck ck vss cap_cmim w=2.2u l=2.2u                       $ 7 fF

* NON-OVERLAP CORE
* Open loop: each phase starts one delay after its clock edge and ends at
* the next edge, so the gap is the delay less the p1 and p2 tails.
xnd1 ck nd1 vdd vss clockgen_delay c=7u                 ; gap 0.6 ns at ff_cold, 1 ns at tt
xnd2 nd1 ckd vdd vss clockgen_delay c=7u
xn1 ckd ck n1b vdd vss clockgen_nand                    ; ck falls first
xcn1b n1b vss cap_cmim w=1.6u l=1.6u                     $ 4 fF
xn1i n1b n1 vdd vss clockgen_inv wn=0.3u wp=0.6u
xn2 ck ckd n2 vdd vss clockgen_nor                      ; ck rises first

* TRACK SIDE
* p1e follows n1 directly. p1 is n1 stretched by a short delay, so it falls
* after p1e.
xs1 n1 n1s vdd vss clockgen_delay c=3.6u                ; p1 tail 0.35 ns at tt
xp1or n1 n1s p1int_b vdd vss clockgen_nor
xp1i p1int_b p1int vdd vss clockgen_inv wn=0.3u wp=0.6u
xcp1i p1int vss cap_cmim w=1.6u l=1.6u                   $ 4 fF
xp1e_n n1 p1e_sb vdd vss clockgen_inv wn=0.6u wp=1.2u

* pre lasts while the delay n1 to n1d runs, and p1d waits for the same
* delay plus a short one, so pre has ended before p1d rises.
xd1a n1 d1a vdd vss clockgen_delay c=3.6u                 ; pre 1.1 ns at tt
xd1b d1a d1b vdd vss clockgen_delay c=3.6u
xd1c d1b n1d vdd vss clockgen_delay c=3.6u
xd1e n1d n1db vdd vss clockgen_inv wn=0.3u wp=0.6u
xcn1db n1db vss cap_cmim w=1.6u l=1.6u                   $ 4 fF
xd1f n1d n1dd vdd vss clockgen_delay c=3.2u             ; 0.14 ns from pre to p1d at ff_cold
xpre n1 n1db pre_sb vdd vss clockgen_nand               ; n1db falls first
xp1d n1dd p1int p1d_sb vdd vss clockgen_nand            ; p1int falls first

* AMPLIFY SIDE
xs2 n2 n2s vdd vss clockgen_delay c=3.6u                ; p2 tail after p2e
xp2or n2 n2s p2_sb vdd vss clockgen_nor
xp2e_n n2 p2e_sb vdd vss clockgen_inv wn=0.6u wp=1.2u

* pc waits about 2 ns at tt for the threshold charge and falls with p2e
xd2a n2 d2a vdd vss clockgen_delay c=5.8u                 ; 2 ns at tt
xd2b d2a d2b vdd vss clockgen_delay c=5.8u
xd2c d2b n2d vdd vss clockgen_delay c=5.8u
xpc n2d n2 pc_sb vdd vss clockgen_nand                  ; n2 falls first

* DRIVER INPUT LOADS
xcl1 p1int_b vss cap_cmim w=1.6u l=1.6u                  $ 4 fF
xcl2 p1e_sb vss cap_cmim w=1.6u l=1.6u
xcl3 pre_sb vss cap_cmim w=2.6u l=2.6u                   $ 10 fF, delays pre to start with p1
xcl4 p1d_sb vss cap_cmim w=1.6u l=1.6u
xcl5 p2_sb vss cap_cmim w=1.6u l=1.6u
xcl6 p2e_sb vss cap_cmim w=1.6u l=1.6u
xcl7 pc_sb vss cap_cmim w=1.6u l=1.6u

* OUTPUT DRIVERS
* Sized for 80 to 200 ps edges from ff_cold to ss_cold. p1d and p1db are four
* times the size their gate loads need, because the bootstraps' boosted nodes
* couple back onto them.
* p2eb has no load in the stage, and pc drives only the sub-ADC's deadline,
* so their drivers are small enough to be loaded by their wires.
* At the end of p1 the rise of p1b couples onto gm in each bootstrap through
* xmpd, and the dummy on p1 takes that charge back only if p1 has fallen by
* then. The weak first pull-down on the p1b side puts the rise of p1b 25 to
* 75 ps after the fall of p1 from ff_cold to ss_cold, while p1b still falls 60
* to 140 ps before p1 rises.
xdrp1 p1int_b p1 p1b vdd vss clockgen_driver wn=5.4u wp=12u wnb=5.4u wpb=12u pull_down_ratio=6
xdrp1e p1e_sb p1e p1eb vdd vss clockgen_driver wn=1.4u wp=3u wnb=0.65u wpb=1.2u
xdrpre pre_sb pre preb vdd vss clockgen_predrv
xdrp1d p1d_sb p1d p1db vdd vss clockgen_driver wn=4.8u wp=11.2u wnb=8u wpb=17.2u
xdrp2 p2_sb p2 p2b vdd vss clockgen_driver wn=3u wp=7.5u wnb=1.8u wpb=4.5u
xdrp2e p2e_sb p2e p2eb vdd vss clockgen_driver wn=1.1u wp=2.4u wnb=0.3u wpb=0.6u
xdrpc pc_sb pc pcb vdd vss clockgen_driver wn=0.4u wp=0.9u wnb=0.65u wpb=1.1u

* The bootstraps couple onto p1, p1b, p1d and p1db through their boosted
* nodes, so each carries 40 fF of its own to halve the step. It
* matters most at the bottom of the power-up ramp, where the drivers are weak.
xcp1 p1 vss cap_cmim w=5.2u l=5.2u
xcp1b p1b vss cap_cmim w=5.2u l=5.2u
xcp1d p1d vss cap_cmim w=5.2u l=5.2u
xcp1db p1db vss cap_cmim w=5.2u l=5.2u

* WIRE LOADS
xw1 p1 vss cparasitic c=5f
xw2 p1b vss cparasitic c=5f
xw3 p1e vss cparasitic c=5f
xw4 p1eb vss cparasitic c=5f
xw5 pre vss cparasitic c=3f
xw6 preb vss cparasitic c=3f
xw7 p1d vss cparasitic c=3f
xw8 p1db vss cparasitic c=3f
xw9 p2 vss cparasitic c=5f
xw10 p2b vss cparasitic c=5f
xw11 p2e vss cparasitic c=5f
xw12 p2eb vss cparasitic c=5f
xw13 pc vss cparasitic c=3f
xw14 pcb vss cparasitic c=3f
.ends clockgen
