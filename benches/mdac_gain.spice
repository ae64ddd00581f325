mdac_gain: MDAC gain and D = 0 offset of one mismatch sample
.include ../cells/ota.spice
.include ../cells/sampler.spice
.include ../cells/bootstrap.spice
.include ../cells/clockgen.spice
.include ../cells/mdac.spice
.include next_stage.spice

* SUPPLIES AND REFERENCES
vsup vdd 0 pwl(0 0 20n {vdd})
iref vdd ibias 20u
vrp vrp_src 0 0.85
rrp vrp_src vrefp 20
vrn vrn_src 0 0.35
rrn vrn_src vrefn 20
vcms vcm_src 0 0.6
rcm vcm_src vcm 20

* INPUT THROUGH 25 OHM
* +0.25 V and -0.25 V differential in turn, changing 2 ns after each clock rise
vip vip_src 0 pulse(0.725 0.475 2n 0.1n 0.1n 49.9n 100n)
rip vip_src vinp 25
vin vin_src 0 pulse(0.475 0.725 2n 0.1n 0.1n 49.9n 100n)
rin vin_src vinn 25

* CLOCK THROUGH 50 OHM
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
rclk clk_src clk 50
xclock clk p1 p1b p1e p1eb pre preb p1d p1db p2 p2b p2e p2eb pc pcb vdd 0 clockgen

* STAGE AROUND THE OTA, D = 0
xsamp vinp vinn vrefn p1 p1b p1e p1eb pre preb p1d p1db
+ s1p s2p fp xp uap ubp chp clp s1n s2n fn xn uan ubn chn cln vdd 0 sampler
xmdac s1p s2p fp s1n s2n fn outp outn vrefp vrefn vcm p1 p1b p2 p2b
+ 0 vdd p2 p2b p2 p2b 0 vdd vdd 0 mdac
xamp xn xp outp outn ibias vcm p1 p1b p2 p2b vdd 0 ota
xload outp outn p2 p2e vrefn tpp snp tpn snn vdd 0 next_stage

.option chgtol=1e-13

.control
save v(outp) v(outn) v(vdd)
tran 1n 600n 0 uic
let vod = v(outp)-v(outn)
* Conversion 10 (500 ns) samples -0.25 V, conversion 11 (550 ns) +0.25 V.
meas tran residue_low find vod at=549n
meas tran residue_high find vod at=599n
let gain = (residue_high - residue_low) / 0.5
let offset_mv = (residue_high + residue_low) / 2 * 1e3
echo "mdac_gain = $&gain"
echo "offset_mv = $&offset_mv"
.endc
.end
