* SUPPLY AND REFERENCES THROUGH 20 OHM
vsupply vdd 0 {vdd}
vrefn_src refn_src 0 0.35
rrefn refn_src vrefn 20

* CLOCK THROUGH 50 OHM
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
rclk clk_src clk 50

* INPUT LEVELS THROUGH 25 OHM
* Three settling conversions at 0.6 V, then 0.35, 0.6 and 0.85 V on vinp.
vinp_src srcp 0 pwl(0 0.6 134n 0.6 135n 0.35 184n 0.35 185n 0.6 234n 0.6 235n 0.85)
vinn_src srcn 0 0.6
rinp srcp vinp 25
rinn srcn vinn 25

xclock clk p1 p1b p1e p1eb pre preb p1d p1db p2 p2b p2e p2eb pc pcb vdd 0 clockgen
xsamp vinp vinn vrefn p1 p1b p1e p1eb pre preb p1d p1db
+ s1p s2p fp xp uap ubp chp clp s1n s2n fn xn uan ubn chn cln vdd 0 sampler

* SAMPLING SWITCH REPLICA
* The five switches of one half in parallel, as drawn in the sampler, on the
* sampler's own well bias, with the gate held at the settled boosted VGS found in
* the transient.
* The node ramps from 0.35 V to 0.85 V over 100 ns in the second run.
vnode node 0 pwl(0 0.35 100n 0.85)
vprobe_s node_s node 1m
vboost gate node 1.0
xrs1 node_s gate node xsamp.wellp sg13_lv_nmos w=9.2u l=0.13u ng=4
xrs2 node_s gate node xsamp.wellp sg13_lv_nmos w=9.2u l=0.13u ng=4
xrsf node_s gate node xsamp.wellp sg13_lv_nmos w=18.4u l=0.13u ng=8
xrsa node_s gate node xsamp.wellp sg13_lv_nmos w=4.4u l=0.13u ng=2
xrsb node_s gate node xsamp.wellp sg13_lv_nmos w=7.36u l=0.13u ng=4

* PRECHARGE GATE REPLICA
* As in the bootstrap during pre: the NMOS pair with gates at vdd and the PMOS
* with its gate at vss and its n-well on p, which sits at vdd then.
vprobe_t node_t node 1m
xrtn node pre_on mid 0 sg13_lv_nmos w=2u l=0.35u ng=1
xrtg mid pre_on node_t 0 sg13_lv_nmos w=2u l=0.35u ng=1
xrtd mid 0 mid 0 sg13_lv_nmos w=1u l=0.35u ng=1
xrpp node 0 node_t well sg13_lv_pmos w=10u l=0.13u ng=2
vpre pre_on 0 {vdd}
vwell well 0 {vdd}
