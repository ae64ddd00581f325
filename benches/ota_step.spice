ota_step: closed-loop settling of a 0.5 V residue step and open-loop gain against output level

.include ../cells/ota.spice

* SUPPLIES AND REFERENCES
vsup vdd 0 {vdd}
iref vdd ibias 20u
iref2 vdd ibias2 20u
vrp vrp_src 0 0.85
rrp vrp_src vrefp 20
vrn vrn_src 0 0.35
rrn vrn_src vrefn 20
vcms vcm_src 0 0.6
rcm vcm_src vcm 20

* INPUT, 0.25 V DIFFERENTIAL
vip vip_src 0 0.725
rip vip_src vinp 25
vin vin_src 0 0.475
rin vin_src vinn 25

* CLOCKS
* Four conversions at 20 MS/s let the CMFB refresh settle, then the last
* amplify phase is held 80 ns to give the final value. The run starts in p1,
* so the operating point has no floating summing node.
vp1 p1_src 0 pwl(0 {vdd} 24.1n {vdd} 24.2n 0 50.5n 0 50.6n {vdd} 74.1n {vdd}
+ 74.2n 0 100.5n 0 100.6n {vdd} 124.1n {vdd} 124.2n 0 150.5n 0 150.6n {vdd} 174.1n {vdd}
+ 174.2n 0 200.5n 0 200.6n {vdd} 224.1n {vdd} 224.2n 0 305n 0)
rp1 p1_src p1 50
vp1b p1b_src 0 pwl(0 0 24.1n 0 24.2n {vdd} 50.5n {vdd} 50.6n 0 74.1n 0
+ 74.2n {vdd} 100.5n {vdd} 100.6n 0 124.1n 0 124.2n {vdd} 150.5n {vdd} 150.6n 0 174.1n 0
+ 174.2n {vdd} 200.5n {vdd} 200.6n 0 224.1n 0 224.2n {vdd} 305n {vdd})
rp1b p1b_src p1b 50
vp1e p1e_src 0 pwl(0 {vdd} 23.6n {vdd} 23.7n 0 50.5n 0 50.6n {vdd} 73.6n {vdd}
+ 73.7n 0 100.5n 0 100.6n {vdd} 123.6n {vdd} 123.7n 0 150.5n 0 150.6n {vdd} 173.6n {vdd}
+ 173.7n 0 200.5n 0 200.6n {vdd} 223.6n {vdd} 223.7n 0 305n 0)
rp1e p1e_src p1e 50
vp2 p2_src 0 pwl(0 0 25.5n 0 25.6n {vdd} 49.1n {vdd} 49.2n 0 75.5n 0 75.6n {vdd} 99.1n {vdd}
+ 99.2n 0 125.5n 0 125.6n {vdd} 149.1n {vdd} 149.2n 0 175.5n 0 175.6n {vdd} 199.1n {vdd}
+ 199.2n 0 225.5n 0 225.6n {vdd} 304.0n {vdd} 304.1n 0 305n 0)
rp2 p2_src p2 50
vp2b p2b_src 0 pwl(0 {vdd} 25.5n {vdd} 25.6n 0 49.1n 0 49.2n {vdd} 75.5n {vdd} 75.6n 0 99.1n 0
+ 99.2n {vdd} 125.5n {vdd} 125.6n 0 149.1n 0 149.2n {vdd} 175.5n {vdd} 175.6n 0 199.1n 0
+ 199.2n {vdd} 225.5n {vdd} 225.6n 0 304.0n 0 304.1n {vdd} 305n {vdd})
rp2b p2b_src p2b 50

* OTA
xcore xn xp outp outn ibias cmfb cmref vdd 0 ota_core
xcmfb outp outn cmfb cmref vcm p1 p1b p2 p2b vdd 0 ota_cmfb

* MDAC, p HALF
* Both Cs units and Cf sample vinp in p1. In p2 (D = 0) one Cs unit goes to
* each reference and Cf flips to the output.
xcfp xp fp cap_cmim w=9.08u l=9.08u
xcfp2 xp fp cap_cmim w=9.08u l=9.08u
xcs1p xp s1p cap_cmim w=9.08u l=9.08u
xcs2p xp s2p cap_cmim w=9.08u l=9.08u
xtfpn vinp p1 fp 0 sg13_lv_nmos w=4u l=0.13u ng=1
xtfpp vinp p1b fp vdd sg13_lv_pmos w=8u l=0.13u ng=2
xt1pn vinp p1 s1p 0 sg13_lv_nmos w=4u l=0.13u ng=1
xt1pp vinp p1b s1p vdd sg13_lv_pmos w=8u l=0.13u ng=2
xt2pn vinp p1 s2p 0 sg13_lv_nmos w=4u l=0.13u ng=1
xt2pp vinp p1b s2p vdd sg13_lv_pmos w=8u l=0.13u ng=2
xflpn fp p2 outp 0 sg13_lv_nmos w=4u l=0.3u ng=1
xflpp fp p2b outp vdd sg13_lv_pmos w=8u l=0.13u ng=2
xrs1p s1p p2b vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2
xrs2p s2p p2 vrefn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xrstp xp p1e vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1
xwxp xp 0 cparasitic c=5f

* MDAC, n HALF
xcfn xn fn cap_cmim w=9.08u l=9.08u
xcfn2 xn fn cap_cmim w=9.08u l=9.08u
xcs1n xn s1n cap_cmim w=9.08u l=9.08u
xcs2n xn s2n cap_cmim w=9.08u l=9.08u
xtfnn vinn p1 fn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xtfnp vinn p1b fn vdd sg13_lv_pmos w=8u l=0.13u ng=2
xt1nn vinn p1 s1n 0 sg13_lv_nmos w=4u l=0.13u ng=1
xt1np vinn p1b s1n vdd sg13_lv_pmos w=8u l=0.13u ng=2
xt2nn vinn p1 s2n 0 sg13_lv_nmos w=4u l=0.13u ng=1
xt2np vinn p1b s2n vdd sg13_lv_pmos w=8u l=0.13u ng=2
xflnn fn p2 outn 0 sg13_lv_nmos w=4u l=0.3u ng=1
xflnp fn p2b outn vdd sg13_lv_pmos w=8u l=0.13u ng=2
xrs1n s1n p2b vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2
xrs2n s2n p2 vrefn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xrstn xn p1e vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1
xwxn xn 0 cparasitic c=5f

* OUTPUT RESET
xorn outp p1 outn 0 sg13_lv_nmos w=4u l=0.3u ng=1
xorp outp p1b outn vdd sg13_lv_pmos w=8u l=0.13u ng=2

* NEXT-STAGE LOAD
* Held tracking through the run, so the operating point of the gain sweep
* has no floating plates.
xnsp outp vdd nsp 0 sg13_lv_nmos w=10u l=0.13u ng=2
xnspp outp 0 nsp vdd sg13_lv_pmos w=20u l=0.13u ng=4
xncp nsump nsp cap_cmim w=12.8u l=12.8u
xnrp nsump vdd vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1
xnsn outn vdd nsn 0 sg13_lv_nmos w=10u l=0.13u ng=2
xnsnp outn 0 nsn vdd sg13_lv_pmos w=20u l=0.13u ng=4
xncn nsumn nsn cap_cmim w=12.8u l=12.8u
xnrn nsumn vdd vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1
xwop outp 0 cparasitic c=30f
xwon outn 0 cparasitic c=30f

* CMFB START LEVEL
* A 100 Mohm path gives the CMFB node its refreshed level at the operating
* point. Its time constant is 20 us, so the run is left to the refresh.
bdcc dcc 0 v=0.5*(v(outp)+v(outn))-v(vcm)+v(cmref)
rdcc dcc cmfb 1e8

* OPEN-LOOP COPY FOR THE GAIN SWEEP
* Held in its p2 state with the same CMFB start path, driven by a differential
* input around vrefn.
vgcm gcm 0 0.35
vgd gip gcm dc 0
egn gin gcm gip gcm -1
xgcore gip gin gop gon ibias2 gcmfb gcmref vdd 0 ota_core
xgcmfb gop gon gcmfb gcmref vcm 0 vdd vdd 0 vdd 0 ota_cmfb
bgdc gdc 0 v=0.5*(v(gop)+v(gon))-v(vcm)+v(gcmref)
rgdc gdc gcmfb 1e8

.control
tran 50p 305n
let vod = v(outp)-v(outn)
meas tran v20 find vod at=245.5n
meas tran vfinal find vod at=300n
let step_err_mv = abs(v20-vfinal)*1e3
let final_v = vfinal
echo "final_v = $&final_v"
echo "step_err_mv = $&step_err_mv"

* The sweep starts from the balanced point, where the operating point is easy.
* A differential output of 0.5 V puts one output at 0.85 V and the other at
* 0.35 V, so one side of the sweep covers both swing ends.
dc vgd 0 60u 0.25u
let god = v(gop)-v(gon)
let gain = abs(deriv(god)/2)
let gain_db_sweep = db(gain)
meas dc g_end find gain_db_sweep when god=0.5
meas dc g_mid find gain_db_sweep at=0.25u
let gain_min_db = g_end
echo "gain_mid_db = $&g_mid"
echo "gain_min_db = $&gain_min_db"
.endc
.end
