* GATES
.subckt subadc_inv a y vdd vss wn=0.3u wp=0.6u l=0.13u
xmn y a vss vss sg13_lv_nmos w={wn} l={l} ng=1
xmp y a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1
.ends subadc_inv

* Which input of a stacked gate turns off last depends on the data here, so
* the inner node carries a capacitor that holds it within 50 mV of the rail
* when it is left floating there.
.subckt subadc_nand a b y vdd vss wn=0.3u wp=0.4u
xmn1 y a mid vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmn2 mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmp1 y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xmp2 y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xcm mid vss cap_cmim w=2.2u l=2.2u                       $ 7 fF
.ends subadc_nand

.subckt subadc_nor a b y vdd vss wn=0.3u wp=0.6u
xmn1 y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmn2 y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmp1 mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xmp2 y b mid vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xcm mid vss cap_cmim w=2.2u l=2.2u                       $ 7 fF
.ends subadc_nor

* Delay element: a minimum inverter charging a MIM capacitor, then a
* restoring inverter fed by an edge slower than its own
.subckt subadc_delay a y vdd vss c=5u
xi1 a m vdd vss subadc_inv wn=0.15u wp=0.45u
xcm m vss cap_cmim w={c} l={c}
xi2 m y vdd vss subadc_inv wn=0.3u wp=0.6u
xcy y vss cap_cmim w=1.6u l=1.6u                         $ 4 fF
.ends subadc_delay

* StrongARM with a PMOS input pair, reset low while pc is low. outa rises
* when ina is below inb. forceb pulls outb up when the deadline passes.
.subckt subadc_comparator ina inb outa outb pcb forceb vdd vss
xtail tail pcb vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 ; slow enough to integrate before the latch fires
* The rising pcb lifts the floating tail past vdd through the gate overlap of
* xtail, and with an over-range input the comparator side of the sampler sits
* just below vss, so the tail carries a capacitor to hold the input pair's VGS.
xct tail vss cap_cmim w=2.2u l=2.2u                      $ 7 fF
xina pa ina tail vdd sg13_lv_pmos w=2u l=0.2u ng=1 ; 3.5 mV Vt sigma, 4 fF on an 80 fF input
xinb pb inb tail vdd sg13_lv_pmos w=2u l=0.2u ng=1
xlpa outa outb pa vdd sg13_lv_pmos w=1u l=0.2u ng=1
xlpb outb outa pb vdd sg13_lv_pmos w=1u l=0.2u ng=1
xlna outa outb vss vss sg13_lv_nmos w=1u l=0.2u ng=1 ; L 0.2u for dl mismatch
xlnb outb outa vss vss sg13_lv_nmos w=1u l=0.2u ng=1
* The output that loses is pulled below vss by the other's rise through the
* latch's gate-drain capacitance unless the outputs carry some load.
xcoa outa vss cap_cmim w=2u l=2u                         $ 6 fF
xcob outb vss cap_cmim w=2u l=2u

* RESET
* The nodes need only reach vss within p1, so the reset devices are minimum,
* which keeps the charge they dump at the pcb fall small.
xrpa pa pcb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xrpb pb pcb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xroa outa pcb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xrob outb pcb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* The low output would take the channel charge of its latch NMOS as the
* high one falls, and dip below vss, so the outputs are shorted first.
xreq outa pcb outb vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* DEADLINE
* The force acts only while outa is low, so it can never turn a comparator
* that has resolved the other way, and draws no current once it has. The
* inner nodes carry capacitors because their devices turn off in either
* order.
xfgate fmid outa vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xforce outb forceb fmid vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xcf fmid vss cap_cmim w=2.2u l=2.2u                      $ 7 fF
xdgate dmid outb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; mirror of the force on outa
xdummy outa vdd dmid vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xcd dmid vss cap_cmim w=2.2u l=2.2u                      $ 7 fF
.ends subadc_comparator

* Latched decision of one comparator. na and nb are the inverted comparator
* outputs, both high in reset. The decision is set in a NAND latch and the
* selects open only once the outputs differ, so the select and d always
* carry the same value.
.subckt subadc_decision na nb p2b d one oneb zero zerob vdd vss

* DECISION LATCH
xq qb na q vdd vss subadc_nand
xqb q nb qb vdd vss subadc_nand

* NODE LOADS
* The gates below switch on edges as fast as their own, so each node carries
* a capacitor many times the gate-drain capacitance that kicks it.
xcq q vss cap_cmim w=1.6u l=1.6u                         $ 4 fF
xcqb qb vss cap_cmim w=1.6u l=1.6u
xct t vss cap_cmim w=1.6u l=1.6u
xcu u vss cap_cmim w=1.6u l=1.6u
xcv v vss cap_cmim w=1.6u l=1.6u
xcr ready vss cap_cmim w=2.2u l=2.2u
xcen en vss cap_cmim w=2.2u l=2.2u                       $ 7 fF
xcenb enb vss cap_cmim w=2.2u l=2.2u
xco oneb_raw vss cap_cmim w=1.6u l=1.6u
xcz zerob_raw vss cap_cmim w=1.6u l=1.6u

* READY
xx1 na nb t vdd vss subadc_nand
xx2 na t u vdd vss subadc_nand
xx3 nb t v vdd vss subadc_nand
xx4 u v ready vdd vss subadc_nand
* Delayed so the latch has settled before the enable rises
xr ready readyd vdd vss subadc_delay c=2.5u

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
xcd dummy vss cap_cmim w=2.2u l=2.2u                     $ 7 fF, as d carries
.ends subadc_decision

.subckt subadc chp chn clp cln uap ubp uan ubn vrefp vrefn p1 p1b p2 p2b pc pcb
+ selhp selhpb selhn selhnb sellp sellpb selln sellnb dh dl vdd vss

* THRESHOLD SWITCHES
* The plates are shared by both comparators. About 600 ohm at ss_cold, so
* the kickback of one comparator leaves the plates before it can reach the
* other comparator's inputs.
xtap uap holdb vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2
xtan uan holdb vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2
xtbp ubp hold vrefn vss sg13_lv_nmos w=8u l=0.13u ng=2
xtbn ubn hold vrefn vss sg13_lv_nmos w=8u l=0.13u ng=2

* PLATE HOLD
* The switches stay on after p2 for about 1.5 ns at tt (2.9 ns at ss_cold),
* so the plates are held while p1e resets the top plates, and they open
* before p1d connects the plates to the input. The delay matches the clock
* generator's non-overlap delay. A floating plate would follow the top
* plate's reset step, up to 0.3 V with an over-range input, and pass vdd.
xhw p2 p2w vdd vss subadc_delay c=7u
xhx p2w p2d vdd vss subadc_delay c=7u
xho p2 p2d holdb_raw vdd vss subadc_nor                  ; p2 rises first
xchr holdb_raw vss cap_cmim w=1.6u l=1.6u                 $ 4 fF
* hold and holdb each have their own chain from holdb_raw, so neither last
* stage is fed by the other's fast edge.
xh1 holdb_raw hold vdd vss subadc_inv wn=1u wp=2u        ; 40 fF of switch gates
xh2 holdb_raw holdm vdd vss subadc_inv wn=0.3u wp=0.6u
xcm holdm vss cap_cmim w=1.6u l=1.6u                     $ 4 fF
xh3 holdm holdb vdd vss subadc_inv wn=1u wp=2u
* The PMOS switches' gate capacitance couples the plates onto holdb, which
* passes vdd on the power-up ramp unless holdb carries a load of its own.
xchb holdb vss cap_cmim w=4u l=4u                        $ 24 fF

* DEADLINE
* forceb falls about 0.7 ns after pc at tt and 1.2 ns at ss_cold, and rises
* with pc, so an unresolved comparator is pushed to d = 0 and its selects
* still wait for it. With equal inputs a comparator drifts to a side by
* itself about 1.5 ns after pc at ss_cold, and the deadline must come first.
xdl1 pc dl1 vdd vss subadc_delay c=4u
xdl2 dl1 pcd vdd vss subadc_delay c=4u
xdlf pcd pc forceb vdd vss subadc_nand                  ; pc falls first
xcf forceb vss cap_cmim w=2.8u l=2.8u                    $ 12 fF, pc kicks forceb up as the reset leaves both outputs below vss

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
