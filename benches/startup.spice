startup: OTA bias and output common mode after a 1 us supply ramp from 0 V
.include ../cells/ota.spice
.include ../cells/sampler.spice
.include ../cells/bootstrap.spice
.include ../cells/clockgen.spice
.include ../cells/mdac.spice
.include next_stage.spice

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

* CLOCK THROUGH 50 OHM
vclk clk_src 0 pulse(0 {vdd} 0 0.1n 0.1n 24.9n 50n)
rclk clk_src clk 50
xclock clk p1 p1b p1e p1eb pre preb p1d p1db p2 p2b p2e p2eb pc pcb vdd 0 clockgen

* STAGE AROUND THE OTA
* The sampler keeps its bootstraps, although no input is tracked. With them
* held off the plates float through p1, the summing nodes sit 50 mV high in p2
* and the tail current moves by 2 percent at ss_cold.
xsamp vinp vinn vrefn p1 p1b p1e p1eb pre preb p1d p1db
+ s1p s2p fp xp uap ubp chp clp s1n s2n fn xn uan ubn chn cln vdd 0 sampler
* The sub-ADC plates uap to ubn track the input in p1 and float in p2, where
* the sub-ADC would take them to the references. They touch only the comparator
* side, so the OTA does not see the difference.

* selhn and sellp follow p2, so D = 0 and one Cs unit of each half goes to each reference
xmdac s1p s2p fp s1n s2n fn outp outn vrefp vrefn vcm p1 p1b p2 p2b
+ 0 vdd p2 p2b p2 p2b 0 vdd vdd 0 mdac
xamp xn xp outp outn ibias vcm p1 p1b p2 p2b vdd 0 ota
xload outp outn p2 p2e vrefn tpp snp tpn snn vdd 0 next_stage

* The figures need 5 mV and 2 percent, so a tolerance looser than the settling
* benches' is enough, and it halves the run. Looser still, the solver stalls at
* clock edges after the ramp. The charge tolerance stays at its default,
* because ten times that halved the run again but moved the output common
* mode by 8 mV at ss_hot.
.option reltol=1e-3
* KLU takes the same steps as the default solver and factors faster.
.option klu

.control
save v(outp) v(outn) v(vcm) v(vdd) v(p2) v(xp) v(xn) @n.xamp.xcore.xmt.nsg13_lv_pmos[ids]
tran 5n 3.2u 0 uic
let tail_current = abs(@n.xamp.xcore.xmt.nsg13_lv_pmos[ids])
write startup.raw v(outp) v(outn) v(vcm) v(vdd) v(p2) v(xp) v(xn) tail_current
.endc
.end
