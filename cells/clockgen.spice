* GATES
.subckt clockgen_inv a y vdd vss wn=0.3u wp=0.6u l=0.13u ng=1
xmn y a vss vss sg13_lv_nmos w={wn} l={l} ng={ng}
xmp y a vdd vdd sg13_lv_pmos w={wp} l={l} ng={ng}
.ends clockgen_inv

.subckt clockgen_nand a b y vdd vss wn=0.6u wp=0.6u
xmn1 y a mid vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmn2 mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmp1 y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xmp2 y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends clockgen_nand

.subckt clockgen_nor a b y vdd vss wn=0.3u wp=1.2u
xmn1 y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmn2 y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmp1 mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xmp2 y b mid vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends clockgen_nor

* Phase and complement pair from the complement sb. The phase has one stage
* more than its complement, and the tapers are chosen so the two arrive
* together.
.subckt clockgen_driver sb x xb vdd vss wn=1u wp=2.5u wnb=1u wpb=2.5u
xi1 sb xa vdd vss clockgen_inv wn={max(wn/9,0.15u)} wp={max(wp/9,0.3u)}
xi2 xa xm vdd vss clockgen_inv wn={max(wn/3,0.15u)} wp={max(wp/3,0.3u)}
xi3 xm x vdd vss clockgen_inv wn={wn} wp={wp} ng={ceil(wp/8u)}
xi4 sb xbm vdd vss clockgen_inv wn={max(wnb/3,0.15u)} wp={max(wpb/3,0.3u)}
xi5 xbm xb vdd vss clockgen_inv wn={wnb} wp={wpb} ng={ceil(wpb/8u)}
.ends clockgen_driver

.subckt clockgen clk p1 p1b p1e p1eb pre preb p1d p1db p2 p2b p2e p2eb pc pcb vdd vss

* CLOCK INPUT
xin1 clk ckb vdd vss clockgen_inv wn=0.5u wp=1u ; light load on the 50 ohm source
xin2 ckb ck vdd vss clockgen_inv wn=0.5u wp=1u

* NON-OVERLAP CORE
* Open loop: each phase starts one chain delay after its clock edge and ends
* at the next edge, so the gap is the chain delay less the p1 and p2 tails.
xnd1 ck nd1 vdd vss clockgen_inv wn=0.15u wp=0.3u l=0.75u ; gap 0.6 ns at ff_cold, 1 ns at tt
xnd2 nd1 nd2 vdd vss clockgen_inv wn=0.15u wp=0.3u l=0.75u
xnd3 nd2 nd3 vdd vss clockgen_inv wn=0.15u wp=0.3u l=0.75u
xnd4 nd3 ckd vdd vss clockgen_inv wn=0.15u wp=0.3u l=0.75u
xn1 ck ckd n1b vdd vss clockgen_nand
xn1i n1b n1 vdd vss clockgen_inv wn=0.3u wp=0.6u
xn2 ck ckd n2 vdd vss clockgen_nor

* TRACK SIDE
* p1e follows n1 directly. p1 is n1 stretched by a short chain, so it
* falls after p1e.
xs1a n1 s1a vdd vss clockgen_inv wn=0.15u wp=0.3u l=0.35u ; p1 tail 0.35 ns at tt
xs1b s1a n1s vdd vss clockgen_inv wn=0.15u wp=0.3u l=0.35u
xp1or n1 n1s p1int_b vdd vss clockgen_nor
xp1i p1int_b p1int vdd vss clockgen_inv wn=0.3u wp=0.6u
xp1e_n n1 p1e_sb vdd vss clockgen_inv wn=0.3u wp=0.6u

* pre lasts while the long chain n1 to n1d runs, and p1d waits for the same
* chain plus two stages, so pre has ended before p1d rises.
xd1a n1 d1a vdd vss clockgen_inv wn=0.15u wp=0.3u l=0.8u ; pre 1.1 ns at tt
xd1b d1a d1b vdd vss clockgen_inv wn=0.15u wp=0.3u l=0.8u
xd1c d1b d1c vdd vss clockgen_inv wn=0.15u wp=0.3u l=0.8u
xd1d d1c n1d vdd vss clockgen_inv wn=0.15u wp=0.3u l=0.8u
xd1e n1d n1db vdd vss clockgen_inv wn=0.15u wp=0.3u
xd1f n1db n1dd vdd vss clockgen_inv wn=0.15u wp=0.3u l=0.8u ; 0.2 ns from pre to p1d at ff_cold
xpre n1 n1db pre_sb vdd vss clockgen_nand
xp1d n1dd p1int p1d_sb vdd vss clockgen_nand

* AMPLIFY SIDE
xs2a n2 s2a vdd vss clockgen_inv wn=0.15u wp=0.3u l=0.35u ; p2 tail after p2e
xs2b s2a n2s vdd vss clockgen_inv wn=0.15u wp=0.3u l=0.35u
xp2or n2 n2s p2_sb vdd vss clockgen_nor
xp2e_n n2 p2e_sb vdd vss clockgen_inv wn=0.3u wp=0.6u

* pc waits about 2 ns at tt for the threshold charge and falls with p2e
xd2a n2 d2a vdd vss clockgen_inv wn=0.15u wp=0.3u l=0.9u ; 2 ns at tt
xd2b d2a d2b vdd vss clockgen_inv wn=0.15u wp=0.3u l=0.9u
xd2c d2b d2c vdd vss clockgen_inv wn=0.15u wp=0.3u l=0.9u
xd2d d2c d2d vdd vss clockgen_inv wn=0.15u wp=0.3u l=0.9u
xd2e d2d d2e vdd vss clockgen_inv wn=0.15u wp=0.3u l=0.9u
xd2f d2e n2d vdd vss clockgen_inv wn=0.15u wp=0.3u l=0.9u
xpc n2 n2d pc_sb vdd vss clockgen_nand

* OUTPUT DRIVERS
* Sized for 80 to 200 ps edges from ff_cold to ss_cold. p1 and p1b carry the
* bootstraps' pump capacitors, about 200 fF each.
xdrp1 p1int_b p1 p1b vdd vss clockgen_driver wn=5.4u wp=12u wnb=5.4u wpb=12u
xdrp1e p1e_sb p1e p1eb vdd vss clockgen_driver wn=1.4u wp=3u wnb=0.65u wpb=1.2u
xdrpre pre_sb pre preb vdd vss clockgen_driver wn=0.75u wp=1.5u wnb=0.45u wpb=0.8u
xdrp1d p1d_sb p1d p1db vdd vss clockgen_driver wn=1.2u wp=2.8u wnb=2u wpb=4.3u
xdrp2 p2_sb p2 p2b vdd vss clockgen_driver wn=3u wp=7.5u wnb=1.8u wpb=4.5u
xdrp2e p2e_sb p2e p2eb vdd vss clockgen_driver wn=1.1u wp=2.4u wnb=1.1u wpb=2.4u
xdrpc pc_sb pc pcb vdd vss clockgen_driver wn=1u wp=2.2u wnb=0.65u wpb=1.1u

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
