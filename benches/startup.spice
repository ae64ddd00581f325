startup: OTA bias and output common mode after a 1 us supply ramp from 0 V

* SUPPLIES AND REFERENCES, RAMPED TOGETHER
vsup vdd 0 pwl(0 0 1u {vdd})
iref vdd ibias pwl(0 0 1u 20u)
vrp vrp_src 0 pwl(0 0 1u 0.85)
rrp vrp_src vrefp 20
vrn vrn_src 0 pwl(0 0 1u 0.35)
rrn vrn_src vrefn 20
vcms vcm_src 0 pwl(0 0 1u 0.6)
rcm vcm_src vcm 20
vic vic_src 0 pwl(0 0 1u 0.6)
rip vic_src vinp 25
rin vic_src vinn 25

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 0 0.1n 0.1n 24.9n 50n)
rclk clk_src clk 50
xclk clk p1 p1b p1e p1eb pre preb p1d p1db p2 p2b p2e p2eb pc pcb vdd 0 clockgen

* OTA
xdut xn xp outp outn ibias vcm p1 p1b p2 p2b vdd 0 ota

* MDAC, p HALF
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

* NEXT-STAGE LOAD, TRACKING IN p2
xnsp outp p2 nsp 0 sg13_lv_nmos w=10u l=0.13u ng=2
xnspp outp p2b nsp vdd sg13_lv_pmos w=20u l=0.13u ng=4
xncp nsump nsp cap_cmim w=12.8u l=12.8u
xnrp nsump p2e vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1
xnsn outn p2 nsn 0 sg13_lv_nmos w=10u l=0.13u ng=2
xnsnp outn p2b nsn vdd sg13_lv_pmos w=20u l=0.13u ng=4
xncn nsumn nsn cap_cmim w=12.8u l=12.8u
xnrn nsumn p2e vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1
xwop outp 0 cparasitic c=30f
xwon outn 0 cparasitic c=30f

.control
save v(outp) v(outn) @n.xdut.xcore.xmt.nsg13_lv_pmos[ids]
tran 0.1n 2u 0 uic
let outcm = 0.5*(v(outp)+v(outn))
let tail = abs(@n.xdut.xcore.xmt.nsg13_lv_pmos[ids])

* SAMPLES AT THE END OF EACH AMPLIFY PHASE AFTER THE RAMP
* Cycle k ends at 1 us + k times 50 ns. The last sample is taken as final.
let ncyc = 20
let cm = vector(ncyc)
let it = vector(ncyc)
let k = 0
while k lt ncyc
  let ts = 1e-6 + (k+1)*50e-9 - 2e-9
  set tsv = "$&ts"
  meas tran cmk find outcm at=$tsv
  meas tran itk find tail at=$tsv
  let cm[k] = cmk
  let it[k] = itk
  let k = k + 1
end
let cmf = cm[ncyc-1]
let itf = it[ncyc-1]
let last_bad = -1
let k = 0
while k lt ncyc
  if (abs(cm[k]-cmf) gt 5e-3) | (abs(it[k]-itf) gt 0.02*itf)
    let last_bad = k
  end
  let k = k + 1
end
let settle_ns = (last_bad+2)*50 - 2
let cm_cycle1_v = cm[0]
let cm_cycle2_v = cm[1]
let cm_cycle5_v = cm[4]
let cm_cycle10_v = cm[9]
let cm_final_v = cmf
let tail_ua = itf*1e6
echo "cm_cycle1_v = $&cm_cycle1_v"
echo "cm_cycle2_v = $&cm_cycle2_v"
echo "cm_cycle5_v = $&cm_cycle5_v"
echo "cm_cycle10_v = $&cm_cycle10_v"
echo "cm_final_v = $&cm_final_v"
echo "tail_ua = $&tail_ua"
echo "settle_ns = $&settle_ns"
.endc
.end
