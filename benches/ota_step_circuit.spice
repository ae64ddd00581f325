* SUPPLIES AND REFERENCES
vsup vdd 0 pwl(0 0 20n {vdd})
vsupg gvdd 0 {vdd}
iref vdd ibias 20u
iref2 gvdd ibias2 20u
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

* CLOCK THROUGH 50 OHM
* The run starts from 0 V with a 20 ns supply ramp, because the operating point
* with the boost capacitors is not found at every corner. Eight conversions bring
* up the bias, the boost capacitors and the CMFB refresh. Four were too few at
* ss_cold, where the outputs still sat near a rail at the start of the fifth.
* The ninth amplify phase is held 60 ns to give the final value.
vclk clk_src 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 75n 0 75.1n {vdd} 100n {vdd} 100.1n 0 125n 0
+ 125.1n {vdd} 150n {vdd} 150.1n 0 175n 0 175.1n {vdd} 200n {vdd} 200.1n 0 225n 0 225.1n {vdd}
+ 250n {vdd} 250.1n 0 275n 0 275.1n {vdd} 300n {vdd} 300.1n 0 325n 0 325.1n {vdd} 350n {vdd}
+ 350.1n 0 375n 0 375.1n {vdd} 400n {vdd} 400.1n 0 425n 0 425.1n {vdd} 450n {vdd} 450.1n 0
+ 510n 0)
rclk clk_src clk 50
xclock clk p1 p1b p1e p1eb pre preb p1d p1db p2 p2b p2e p2eb pc pcb vdd 0 clockgen

* STAGE AROUND THE OTA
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

* OPEN-LOOP COPY FOR THE GAIN SWEEP
* Held in its p2 state and driven by a differential input around vrefn. The
* CMFB node has no DC path in p2, so a 100 Mohm path gives it its refreshed
* level: the output common mode less the charge that the refresh leaves on the
* sense capacitors. The copy has its own supply, bias and vcm, so that the
* stage can be switched off for the sweep.
vgcm gcm 0 0.35
vgref gvcm 0 0.6
vgd gip gcm dc 0
egn gin gcm gip gcm -1
xgcore gip gin gop gon ibias2 gcmfb gcmref gvcm gvdd 0 gvdd 0 ota_core
xgcmfb gop gon gcmfb gcmref gvcm 0 gvdd gvdd 0 gvdd 0 ota_cmfb
bgdc gdc 0 v=0.5*(v(gop)+v(gon))-v(gvcm)+v(gcmref)
rgdc gdc gcmfb 1e8
