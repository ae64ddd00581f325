.subckt bootstrap vin vg p1 p1b pre preb p1d p1db vdd vss

* BOOST CAPACITOR
xcb p q cap_cmim w=25.8u l=25.8u      $ 1 pF, about nine times the load on vg
xwp p vss cparasitic c=8f             $ wells and wiring on p
xwq q vss cparasitic c=40f            $ bottom plate of xcb
* Extra capacitance on q keeps the floating node from being dragged below vss
* by the latch kicks and the p1d/p1db skew.
xcq q vss cap_cmim w=8.1u l=8.1u      $ 100 fF

* TOP PLATE CHARGE
xmx vdd y x vss sg13_lv_nmos w=0.5u l=0.13u ng=1      $ doubler, charges only 60 fF
xmy vdd x y vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcx x p1b cap_cmim w=6.3u l=6.3u                      $ 60 fF, x reaches about 1.9 vdd
xcy y p1 cap_cmim w=6.3u l=6.3u
xmchg vdd x p vss sg13_lv_nmos w=2u l=0.13u ng=1      $ refills p well inside p1 low

* BOTTOM PLATE
* q is held at vss until p1d, so p stays at vdd while the precharge gate works.
xmbot q p1db vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1  $ weak, so p falls slower than vg
xmin vin on q vss sg13_lv_nmos w=4u l=0.13u ng=2      $ about 200 ohm, q tracks vin
xmqd vin p1d q vss sg13_lv_nmos w=2u l=0.13u ng=1     $ lifts q at p1d before on is high

* FLOATING LATCH
* Runs between q and p, so its outputs stay within vdd of both. The coupling
* capacitors flip it on the p1d edges and the NMOS pairs finish the flip.
* xck1 draws a charge proportional to vin from p, which cancels most of the
* rise of VGS with vin from the gate overlaps and the node tm.
xml1p off on p p sg13_lv_pmos w=0.5u l=0.13u ng=1
xml1n off on q vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xml2p on off p p sg13_lv_pmos w=1u l=0.13u ng=1       $ drives the gate of xmin
xml2n on off q vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xck1 on p1d cap_cmim w=4.8u l=4.8u                    $ 35 fF
xck2 off p1db cap_cmim w=4.8u l=4.8u                  $ matches xck1, so the kicks cancel on q
xmop off vdd om vss sg13_lv_nmos w=2u l=0.13u ng=1    $ vdd-gated, limits om
xmon om p1d q vss sg13_lv_nmos w=2u l=0.13u ng=1      $ sets the latch on at p1d
xmnp on vdd nm vss sg13_lv_nmos w=2u l=0.13u ng=1     $ vdd-gated, limits nm
xmnn nm p1db q vss sg13_lv_nmos w=2u l=0.13u ng=1     $ resets the latch in p1 low, beats xml2p

* TOP PLATE TO GATE
xmtop vg off p p sg13_lv_pmos w=6u l=0.13u ng=3       $ vg rises in about 300 ps

* GATE PULL-DOWN
* vg is pulled to q, never to vss, so it stays within vdd of p while q falls.
xmfp vg k vf p sg13_lv_pmos w=6u l=0.13u ng=3         $ off during pre
xmfo vf on vo p sg13_lv_pmos w=6u l=0.13u ng=3        $ off while tracking
xmfn vo off q vss sg13_lv_nmos w=4u l=0.13u ng=2
xmvp vg vdd vm vss sg13_lv_nmos w=2u l=0.13u ng=1     $ vdd-gated, finishes vg to 0 in p1 low
xmvn vm p1b q vss sg13_lv_nmos w=1u l=0.13u ng=1

* PRECHARGE GATE
* The NMOS pair is long for its lower threshold near mid-supply. The dummy
* takes back the channel charge of xmtn when pre falls. Its gate comes from a
* local inverter, so it turns on just after xmtn turns off whatever the skew
* of preb.
xmtn vin pre tm vss sg13_lv_nmos w=4u l=0.35u ng=1    $ covers 0.35 to 0.6 V
xmtd tm dm tm vss sg13_lv_nmos w=1.65u l=0.35u ng=1   $ a little under half of xmtn
xmdp dm pre vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmdn dm pre vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmtp tm vdd vg vss sg13_lv_nmos w=4u l=0.35u ng=1     $ vdd-gated, keeps tm below vdd
xmpp vin c vg p sg13_lv_pmos w=10u l=0.13u ng=2       $ covers 0.6 to 0.85 V, n-well on p

* PRECHARGE PMOS GATE DRIVE
* c is low during pre and follows p otherwise. k sits at q except during pre
* and the gap before p1d, when it is at vdd and p is at vdd too.
xmcp c k p p sg13_lv_pmos w=2u l=0.13u ng=1           $ c must lead vg up at p1d
xmcn c vdd cm vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ vdd-gated, keeps cm below vdd
xmcd cm pre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmcu vdd p1d cm vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ holds cm near vdd while tracking
xmkp k p1b kp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmks kp p1d vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmkl k on q vss sg13_lv_nmos w=0.5u l=0.13u ng=1      $ holds k at q at any vin
xmkd k p1d q vss sg13_lv_nmos w=1u l=0.13u ng=1       $ pulls k down fast at p1d
xmkb k p1b q vss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends bootstrap
