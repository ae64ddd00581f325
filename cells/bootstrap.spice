.subckt bootstrap vin vg p1 p1b pre preb p1d p1db vdd vss

* BOOST CAPACITOR
* p is the top plate and q the bottom plate. The n-wells of the PMOS on p
* sit on p, which is the highest node of the cell once the clock runs.
xcb p q cap_cmim w=34.6u l=34.6u                        $ 1.8 pF, about twelve times the load on vg
xcq q vss cap_cmim w=23.1u l=23.1u                      $ 800 fF, takes the charge of z and c at p1d

* TOP PLATE CHARGE
xmch vdd vg p p sg13_lv_pmos w=2.2u l=0.13u ng=1        $ on only while vg is low, refills 0.2 pC before p dips far

* BOTTOM PLATE
* q stays at vss through pre. xmic opens the input path only once c is high,
* so the precharged vg cannot pull current from vin into q.
xmq q p1db vss vss sg13_lv_nmos w=6u l=0.13u ng=2       $ slow enough at the end of p1 for vg to follow p
xmic vin c qi vss sg13_lv_nmos w=4u l=0.13u ng=1
xmin qi vg q vss sg13_lv_nmos w=4u l=0.13u ng=1         $ q settles within 1 ns of p1d

* TOP PLATE TO GATE
* z is pulled to q at p1d and held there while vg is boosted. When p1 ends,
* vg follows p down through xmt while q falls, so no device on vg sees more
* than the boost. xmt must still lose to the pull-down once q is low, when
* xmzu turns it off.
xmt p z vg p sg13_lv_pmos w=3u l=0.13u ng=2             $ vg lags p by 50 ps as q falls
xmzu z vg p p sg13_lv_pmos w=0.3u l=0.13u ng=1
xmzp z c p p sg13_lv_pmos w=0.3u l=0.13u ng=1           $ holds z at p from pre to p1d, when xmzu is off at the top of the range
xmzc z vdd zd vss sg13_lv_nmos w=2u l=0.13u ng=1        $ vdd-gated, keeps zd below vdd
xmzd zd p1d q vss sg13_lv_nmos w=2u l=0.13u ng=1
xmzh z c zh vss sg13_lv_nmos w=1u l=0.13u ng=1          $ holds z at q once q is beyond the reach of xmzd
xmzg zh vg q vss sg13_lv_nmos w=1u l=0.13u ng=1

* GATE PULL-DOWN
* gm is held at vdd while vg is boosted, and is discharged into q rather
* than vss, so xmgd never carries more than the boost.
xmgd gm vdd vg vss sg13_lv_nmos w=4u l=0.13u ng=2        $ vdd-gated, keeps the drain of xmpd within vdd
xmpd gm p1b q vss sg13_lv_nmos w=4u l=0.13u ng=2
xmpx gm p1 gm vss sg13_lv_nmos w=2u l=0.13u ng=1         $ dummy, takes back the kick of p1b
xmgu gm p1db vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1    $ slow, so vg is above vdd before gm is

* PRECHARGE GATE
* The NMOS pair is long for its lower threshold near mid-supply and reaches
* vg through the vdd-gated xmtg. The dummy takes back part of the channel
* charge of xmtn when pre falls.
xmtn tn pre vin vss sg13_lv_nmos w=3u l=0.35u ng=2      $ covers 0.35 to 0.6 V
xmtd tn preb tn vss sg13_lv_nmos w=1u l=0.35u ng=1
xmtg tn vdd vg vss sg13_lv_nmos w=3u l=0.35u ng=2
xmtu tn p1db vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1    $ holds tn at vdd while vg is boosted
xctn tn vss cap_cmim w=2.2u l=2.2u                       $ 7 fF, halves the kick of p1db when tn is left floating
xmtp vin c vg p sg13_lv_pmos w=20u l=0.13u ng=4         $ covers 0.6 to 0.85 V

* PRECHARGE PMOS GATE DRIVE
* c is low during pre and follows p otherwise. xmcp pulls it to p at p1d
* ahead of vg, since it drives only about 50 fF.
xmcp c z p p sg13_lv_pmos w=2u l=0.13u ng=1
xmcv c vg p p sg13_lv_pmos w=0.3u l=0.13u ng=1          $ holds c at p while vg is low, loses to xmcd
xmcg c vdd cm vss sg13_lv_nmos w=2u l=0.13u ng=1        $ vdd-gated, keeps the drain of xmcd within vdd
xmcd cm pre vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmcx cm preb cm vss sg13_lv_nmos w=1u l=0.13u ng=1       $ dummy, takes back the kick of pre
xmcu cm p1db vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1    $ holds cm at vdd while c is boosted
xccm cm vss cap_cmim w=2.2u l=2.2u                       $ 7 fF, halves the kick of p1db when cm is left floating

.ends bootstrap
