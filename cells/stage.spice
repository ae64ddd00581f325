.subckt stage vinp vinn vrefp vrefn vcm ibias clk voutp voutn dh dl p2 p2e vdd vss

* PHASES
xclock clk p1 p1b p1e p1eb pre preb p1d p1db p2 p2b p2e p2eb pc pcb vdd vss clockgen

* SAMPLING NETWORK
xsamp vinp vinn vrefn p1 p1b p1e p1eb pre preb p1d p1db
+ s1p s2p fp xp uap ubp chp clp s1n s2n fn xn uan ubn chn cln vdd vss sampler

* SUB-ADC
xsub chp chn clp cln uap ubp uan ubn vrefp vrefn p1 p1b p2 p2b pc pcb
+ selhp selhpb selhn selhnb sellp sellpb selln sellnb dh dl vdd vss subadc

* MDAC SWITCHES
xmdac s1p s2p fp s1n s2n fn voutp voutn vrefp vrefn vcm p1 p1b p2 p2b
+ selhp selhpb selhn selhnb sellp sellpb selln sellnb vdd vss mdac

* RESIDUE AMPLIFIER
* xp feeds the inverting side of voutp, so the feedback through Cf is negative
xamp xn xp voutp voutn ibias vcm p1 p1b p2 p2b vdd vss ota

.ends stage
