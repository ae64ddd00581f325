amendedsamplestage oxide stress of the drawn sampler, fast phases and a tone past full scale
.include ../cells/sampler.spice
.include ../cells/bootstrap.spice
.include ../cells/subadc.spice
.include ../cells/mdac.spice

* SUPPLY AND REFERENCES THROUGH 20 OHM
vsupply vdd 0 pwl(0 0 100n {vdd})
vrefp_src refp_src 0 pwl(0 0 100n 0.85)
vrefn_src refn_src 0 pwl(0 0 100n 0.35)
vcm_src cm_src 0 pwl(0 0 100n 0.6)
rrefp refp_src vrefp 20
rrefn refn_src vrefn 20
rcm cm_src vcm 20

* TONE THROUGH 25 OHM
* 0.55 V differential peak near Nyquist, 10 percent over the full scale
vincm incm 0 pwl(0 0 100n 0.6)
vtonep srcp incm sin(0 0.275 9.53125meg 100n)
vtonen srcn incm sin(0 -0.275 9.53125meg 100n)
rinp srcp vinp 25
rinn srcn vinn 25

* PHASES THROUGH 50 OHM
* The order of the clock generator over a 50 ns period, with 40 ps edges, as fast as its
* drivers at ff_cold: p1 and pre rise together, pre ends before p1d, p1e falls before p1,
* p2 follows after a gap and pc 2 ns into p2. Each phase and its complement follow the
* supply ramp.
.param edge=40p
vu1 u1 0 pulse(0 1 0.6n {edge} {edge} 23.9n 50n)
vupre upre 0 pulse(0 1 0.6n {edge} {edge} 1.0n 50n)
vu1d u1d 0 pulse(0 1 2.0n {edge} {edge} 22.5n 50n)
vu1e u1e 0 pulse(0 1 0.6n {edge} {edge} 23.6n 50n)
vu2 u2 0 pulse(0 1 25.4n {edge} {edge} 23.9n 50n)
vupc upc 0 pulse(0 1 27.4n {edge} {edge} 21.6n 50n)
bp1 p1_src 0 v = v(vdd) * v(u1)
bp1b p1b_src 0 v = v(vdd) * (1 - v(u1))
bpre pre_src 0 v = v(vdd) * v(upre)
bpreb preb_src 0 v = v(vdd) * (1 - v(upre))
bp1d p1d_src 0 v = v(vdd) * v(u1d)
bp1db p1db_src 0 v = v(vdd) * (1 - v(u1d))
bp1e p1e_src 0 v = v(vdd) * v(u1e)
bp1eb p1eb_src 0 v = v(vdd) * (1 - v(u1e))
bp2 p2_src 0 v = v(vdd) * v(u2)
bp2b p2b_src 0 v = v(vdd) * (1 - v(u2))
bpc pc_src 0 v = v(vdd) * v(upc)
bpcb pcb_src 0 v = v(vdd) * (1 - v(upc))
rp1 p1_src p1 50
rp1b p1b_src p1b 50
rpre pre_src pre 50
rpreb preb_src preb 50
rp1d p1d_src p1d 50
rp1db p1db_src p1db 50
rp1e p1e_src p1e 50
rp1eb p1eb_src p1eb 50
rp2 p2_src p2 50
rp2b p2b_src p2b 50
rpc pc_src pc 50
rpcb pcb_src pcb 50

* SAMPLER WITH THE BLOCKS THAT LOAD ITS PLATES
xsamp vinp vinn vrefn p1 p1b p1e p1eb pre preb p1d p1db
+ s1p s2p fp xp uap ubp chp clp s1n s2n fn xn uan ubn chn cln vdd 0 sampler
xsub chp chn clp cln uap ubp uan ubn vrefp vrefn p1 p1b p2 p2b pc pcb
+ selhp selhpb selhn selhnb sellp sellpb selln sellnb dh dl vdd 0 subadc
xmdac s1p s2p fp s1n s2n fn vcm vcm vrefp vrefn vcm p1 p1b p2 p2b
+ selhp selhpb selhn selhnb sellp sellpb selln sellnb vdd 0 mdac
cdh dh 0 10f
cdl dl 0 10f

.tran 0.1n 600n uic

.control
run
listing e > listing.txt
shell PYTHONPATH=$ROOT python3 -m measure.stress_nodes listing.txt write.cmd
source write.cmd
.endc
.end
