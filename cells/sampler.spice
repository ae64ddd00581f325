.subckt sampler vinp vinn vrefn p1 p1b p1e p1eb pre preb p1d p1db
+ s1p s2p fp xp uap ubp chp clp s1n s2n fn xn uan ubn chn cln vdd vss

* P HALF
xbsp vinp vgp p1 p1b pre preb p1d p1db vdd vss bootstrap

* Sampling switches scale at 9.2u per 125 fF, so every plate tracks with one
* time constant. Together they are about 29 ohm at mid-range and ss_hot.
* Their body is an isolated p-well held about 40 mV above vss. With the body at
* vss, a gate boosted from an input at 0.85 V passes vdd + 50 mV to body before
* the channel inverts. Much higher, the plates that dip to vss between p2 and p1
* forward-bias the well.
xms1p s1p vgp vinp wellp sg13_lv_nmos w=9.2u l=0.13u ng=4    $ 125 fF
xms2p s2p vgp vinp wellp sg13_lv_nmos w=9.2u l=0.13u ng=4    $ 125 fF
xmsfp fp vgp vinp wellp sg13_lv_nmos w=18.4u l=0.13u ng=8    $ 250 fF
xmsap uap vgp vinp wellp sg13_lv_nmos w=4.4u l=0.13u ng=2    $ 60 fF
xmsbp ubp vgp vinp wellp sg13_lv_nmos w=7.36u l=0.13u ng=4   $ 100 fF

xcs1p xp s1p cap_cmim w=9.08u l=9.08u
xcs2p xp s2p cap_cmim w=9.08u l=9.08u
xcf1p xp fp cap_cmim w=9.08u l=9.08u
xcf2p xp fp cap_cmim w=9.08u l=9.08u

xca1p chp uap cap_cmim w=3.6u l=3.6u
xca2p chp uap cap_cmim w=3.6u l=3.6u
xca3p clp uap cap_cmim w=3.6u l=3.6u
xcb1p chp ubp cap_cmim w=3.6u l=3.6u
xcb2p chp ubp cap_cmim w=3.6u l=3.6u
xcb3p clp ubp cap_cmim w=3.6u l=3.6u
xcb4p clp ubp cap_cmim w=3.6u l=3.6u
xcb5p clp ubp cap_cmim w=3.6u l=3.6u

* Well bias: vrefn divided by about 8, both legs gated by vdd so the ratio holds over corners
xmwtp vrefn vdd wellp vss sg13_lv_nmos w=0.5u l=9u ng=1     $ 43 mV, 4.8 uA from vrefn at tt
xmwbp wellp vdd vss vss sg13_lv_nmos w=1u l=3u ng=1
xmwcp vdd wellp vdd vdd sg13_lv_pmos w=4u l=4u ng=1          $ 196 fF at tt, holds the well against the gate and plate edges

* Bottom-plate switches: vrefn gives them 0.7 V of overdrive even at ss_cold.
xmexp xp p1e vrefn vss sg13_lv_nmos w=8u l=0.13u ng=4     $ 500 fF of top plates
xmehp chp p1e vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1    $ 80 fF
xmelp clp p1e vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1    $ 80 fF

* N HALF
xbsn vinn vgn p1 p1b pre preb p1d p1db vdd vss bootstrap

* Same sizes as the p half
xms1n s1n vgn vinn welln sg13_lv_nmos w=9.2u l=0.13u ng=4
xms2n s2n vgn vinn welln sg13_lv_nmos w=9.2u l=0.13u ng=4
xmsfn fn vgn vinn welln sg13_lv_nmos w=18.4u l=0.13u ng=8
xmsan uan vgn vinn welln sg13_lv_nmos w=4.4u l=0.13u ng=2
xmsbn ubn vgn vinn welln sg13_lv_nmos w=7.36u l=0.13u ng=4

xcs1n xn s1n cap_cmim w=9.08u l=9.08u
xcs2n xn s2n cap_cmim w=9.08u l=9.08u
xcf1n xn fn cap_cmim w=9.08u l=9.08u
xcf2n xn fn cap_cmim w=9.08u l=9.08u

xca1n chn uan cap_cmim w=3.6u l=3.6u
xca2n cln uan cap_cmim w=3.6u l=3.6u
xca3n cln uan cap_cmim w=3.6u l=3.6u
xcb1n chn ubn cap_cmim w=3.6u l=3.6u
xcb2n chn ubn cap_cmim w=3.6u l=3.6u
xcb3n chn ubn cap_cmim w=3.6u l=3.6u
xcb4n cln ubn cap_cmim w=3.6u l=3.6u
xcb5n cln ubn cap_cmim w=3.6u l=3.6u

* Same well bias as the p half
xmwtn vrefn vdd welln vss sg13_lv_nmos w=0.5u l=9u ng=1
xmwbn welln vdd vss vss sg13_lv_nmos w=1u l=3u ng=1
xmwcn vdd welln vdd vdd sg13_lv_pmos w=4u l=4u ng=1

xmexn xn p1e vrefn vss sg13_lv_nmos w=8u l=0.13u ng=4     $ 500 fF of top plates
xmehn chn p1e vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1    $ 80 fF
xmeln cln p1e vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1    $ 80 fF

.ends sampler
