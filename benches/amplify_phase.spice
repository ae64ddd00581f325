* SUPPLIES AND REFERENCES
vsup vdd 0 {vdd}
vota vdda 0 {vdd}
iref vdda ibias 20u
vrp vrp_src 0 0.85
rrp vrp_src vrefp 20
vrn vrn_src 0 0.35
rrn vrn_src vrefn 20
vcms vcm_src 0 0.6
rcm vcm_src vcm 20
vic vic_src 0 0.6
rip vic_src vinp 25
rin vic_src vinn 25

* OTA IN ITS p2 STATE
* The core and its CMFB network are placed apart so that the loop can be broken
* at the core outputs, ahead of the sense capacitors.
xcore xn xp drvp drvn ibias cmfb cmref vcm vdda 0 vdda 0 ota_core
xcmfb outp outn cmfb cmref vcm 0 vdd vdd 0 vdda 0 ota_cmfb

* LOOP BREAK
vbrkp outp drvp dc 0 ac 0
vbrkn outn drvn dc 0 ac 0
ibrkp 0 outp dc 0 ac 0
ibrkn 0 outn dc 0 ac 0

* SAMPLER IN p2
* Bootstraps off and every p1 switch open, as they are while the stage amplifies
xsamp vinp vinn vrefn 0 vdd 0 vdd 0 vdd 0 vdd
+ s1p s2p fp xp uap ubp chp clp s1n s2n fn xn uan ubn chn cln vdd 0 sampler

* Sub-ADC plates on the references they take in p2
vuap uap vrefp 0
vubp ubp vrefn 0
vuan uan vrefp 0
vubn ubn vrefn 0

* MDAC AT D = 0
* selhn and sellp high, so one Cs unit of each half sits on each reference
xmdac s1p s2p fp s1n s2n fn outp outn vrefp vrefn vcm 0 vdd vdd 0
+ 0 vdd vdd 0 vdd 0 0 vdd vdd 0 mdac

* NEXT-STAGE LOAD, TRACKING
xload outp outn vdd vdd vrefn tpp snp tpn snn vdd 0 next_stage

* BENCH-ONLY DC PATHS
* The summing nodes, the CMFB node and the comparator-side plates touch only
* capacitors, gates and open switches in p2, so each gets a 100 Mohm path that
* is open at crossover. 1 Tohm is too high here because the gate leakage of
* the input pair and of the CMFB pair would then move the nodes by tens of
* millivolts. The summing nodes sit at vrefn plus a quarter of the differential
* output, which closes the differential loop at DC with about the capacitive
* feedback factor and leaves no common-mode path through the input pair. The
* CMFB node sits at the output common mode less the charge that the refresh
* leaves on the sense capacitors (vcm - cmref). The paths are noiseless, because
* the model's noise run integrates through this network.
bdcp dcp 0 v=v(vrefn)+0.25*(v(outp)-v(outn))
rdcp dcp xp 1e8 noisy=0
bdcn dcn 0 v=v(vrefn)-0.25*(v(outp)-v(outn))
rdcn dcn xn 1e8 noisy=0
bdcc dcc 0 v=0.5*(v(outp)+v(outn))-v(vcm)+v(cmref)
rdcc dcc cmfb 1e8 noisy=0
rdhp vrefn chp 1e8 noisy=0
rdlp vrefn clp 1e8 noisy=0
rdhn vrefn chn 1e8 noisy=0
rdln vrefn cln 1e8 noisy=0
