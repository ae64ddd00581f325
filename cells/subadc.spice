* GATES
.subckt subadc_inv a y vdd vss wn=0.3u wp=0.6u l=0.13u
xmn y a vss vss sg13_lv_nmos w={wn} l={l} ng=1
xmp y a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1
.ends subadc_inv

.subckt subadc_nand a b y vdd vss wn=0.4u wp=0.4u
xmn1 y a mid vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmn2 mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmp1 y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xmp2 y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends subadc_nand

.subckt subadc_nor a b y vdd vss wn=0.3u wp=1u
xmn1 y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmn2 y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmp1 mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xmp2 y b mid vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends subadc_nor

* StrongARM with a PMOS input pair, reset low while pc is low. outa rises
* when ina is below inb. forceb pulls outb up when the deadline passes, and
* is too weak to turn a latch that has already resolved.
.subckt subadc_comparator ina inb outa outb pcb forceb vdd vss
xtail tail pcb vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 ; slow enough to integrate before the latch fires
xina pa ina tail vdd sg13_lv_pmos w=2u l=0.2u ng=1 ; 3.5 mV Vt sigma, 4 fF on an 80 fF input
xinb pb inb tail vdd sg13_lv_pmos w=2u l=0.2u ng=1
xlpa outa outb pa vdd sg13_lv_pmos w=1u l=0.2u ng=1
xlpb outb outa pb vdd sg13_lv_pmos w=1u l=0.2u ng=1
xlna outa outb vss vss sg13_lv_nmos w=1u l=0.2u ng=1 ; L 0.2u for dl mismatch
xlnb outb outa vss vss sg13_lv_nmos w=1u l=0.2u ng=1

* RESET
xrpa pa pcb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrpb pb pcb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xroa outa pcb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrob outb pcb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* DEADLINE
xforce outb forceb vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ; 1/20 of the latch NMOS
xdummy outa vdd vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ; balances outb
.ends subadc_comparator

* Latched decision of one comparator. na and nb are the inverted comparator
* outputs, both high in reset. The decision is set in a NAND latch and the
* selects open only once the outputs differ, so the select and d always
* carry the same value.
.subckt subadc_decision na nb p2b d one oneb zero zerob vdd vss

* DECISION LATCH
xq na qb q vdd vss subadc_nand
xqb nb q qb vdd vss subadc_nand

* READY
xx1 na nb t vdd vss subadc_nand
xx2 na t u vdd vss subadc_nand
xx3 nb t v vdd vss subadc_nand
xx4 u v ready vdd vss subadc_nand
* Two stages so the latch has settled before the enable rises
xr1 ready readyb vdd vss subadc_inv wn=0.15u wp=0.3u l=0.3u
xr2 readyb readyd vdd vss subadc_inv wn=0.15u wp=0.3u l=0.3u

* ENABLE, cleared outside p2
xen p2b enb en vdd vss subadc_nor
xenb readyd en enb vdd vss subadc_nor

* SELECTS
* Each drives the gate of a 10u reference switch, about 15 fF.
xs1 en q oneb_raw vdd vss subadc_nand
xs1a oneb_raw one vdd vss subadc_inv wn=0.6u wp=1.2u
xs1b one oneb vdd vss subadc_inv wn=0.6u wp=1.2u
xs0 en qb zerob_raw vdd vss subadc_nand
xs0a zerob_raw zero vdd vss subadc_inv wn=0.6u wp=1.2u
xs0b zero zerob vdd vss subadc_inv wn=0.6u wp=1.2u

* OUTPUT
xd1 qb d vdd vss subadc_inv wn=0.5u wp=1u
xd0 q dummy vdd vss subadc_inv wn=0.5u wp=1u ; balances the latch
.ends subadc_decision

.subckt subadc chp chn clp cln uap ubp uan ubn vrefp vrefn p1 p1b p2 p2b pc pcb
+ selhp selhpb selhn selhnb sellp sellpb selln sellnb dh dl vdd vss

* THRESHOLD SWITCHES
* The plates are shared by both comparators. About 600 ohm at ss_cold, so
* the kickback of one comparator leaves the plates before it can reach the
* other comparator's inputs.
xtap uap p2b vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2
xtan uan p2b vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2
xtbp ubp p2 vrefn vss sg13_lv_nmos w=8u l=0.13u ng=2
xtbn ubn p2 vrefn vss sg13_lv_nmos w=8u l=0.13u ng=2

* DEADLINE
* forceb falls about 1.5 ns after pc at tt and rises with pc, so an
* unresolved comparator is pushed to d = 0 and its selects still wait for it.
xdl1 pc dl1 vdd vss subadc_inv wn=0.15u wp=0.3u l=1u
xdl2 dl1 dl2 vdd vss subadc_inv wn=0.15u wp=0.3u l=1u
xdl3 dl2 dl3 vdd vss subadc_inv wn=0.15u wp=0.3u l=1u
xdl4 dl3 pcd vdd vss subadc_inv wn=0.15u wp=0.3u l=1u
xdlf pc pcd forceb vdd vss subadc_nand

* HIGH COMPARATOR (dh = 1 when chn is above chp)
xch chp chn oha ohb pcb forceb vdd vss subadc_comparator
xiha oha nha vdd vss subadc_inv wn=0.15u wp=0.6u ; trips high, past the common rise
xihb ohb nhb vdd vss subadc_inv wn=0.15u wp=0.6u
xdh nha nhb p2b dh selhp selhpb selhn selhnb vdd vss subadc_decision

* LOW COMPARATOR (dl = 1 when cln is above clp)
xcl clp cln ola olb pcb forceb vdd vss subadc_comparator
xila ola nla vdd vss subadc_inv wn=0.15u wp=0.6u
xilb olb nlb vdd vss subadc_inv wn=0.15u wp=0.6u
xdl nla nlb p2b dl sellp sellpb selln sellnb vdd vss subadc_decision

* WIRE LOADS
xw1 dh vss cparasitic c=5f
xw2 dl vss cparasitic c=5f
xw3 selhp vss cparasitic c=5f
xw4 selhpb vss cparasitic c=5f
xw5 selhn vss cparasitic c=5f
xw6 selhnb vss cparasitic c=5f
xw7 sellp vss cparasitic c=5f
xw8 sellpb vss cparasitic c=5f
xw9 selln vss cparasitic c=5f
xw10 sellnb vss cparasitic c=5f
.ends subadc
