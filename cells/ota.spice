* OTA CORE
.subckt ota_core inp inn outp outn ibias cmfb cmref vcm p2 p2b vdd vss

* BIAS
* PMOS mirrors use one unit, w=5u l=0.5u per 5 uA (gm/ID 15), so the tail keeps
* its current with the 0.15 V it gets at ss_cold.
* The NMOS input mirror is a self-cascode, because this kit's NMOS threshold
* moves with VDS and vbp sits 0.1 to 0.5 V above the diode. The wide upper
* device holds the lower one's drain near 0.15 V in both branches, so the
* copy stays within 1 percent from 0.4 to 0.9 V.
xm0 stack0 ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 ; diode of the ibias input
xm0top ibias ibias stack0 vss sg13_lv_nmos w=40u l=1u ng=2
xm1 stack1 ibias vss vss sg13_lv_nmos w=2u l=2u ng=1
xm1top vbp ibias stack1 vss sg13_lv_nmos w=40u l=1u ng=2

* The reference PMOS feeds vbp through a replica of the input pair whose gate
* sits at the summing-node level, so its drain sits where the tail's does. The
* tail then copies 4 times 20 uA within 2 percent, even at ss_cold where it has
* under 0.2 V across it. The replica gate is not taken from the summing nodes,
* because that closes a second common-mode loop through the bias.
xmp0 replica vbp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
xmp0in vbp inlevel replica vdd sg13_lv_pmos w=18u l=0.35u ng=4 ; two thirds of the density of xin1, for the ff_cold VSD
xr3 vcm inlevel vss rppd w=0.5u l=95u ; 5 to 7 divides vcm to vrefn, 5 uA
xr4 inlevel vss vss rppd w=0.5u l=133u

xmp2 vcn vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xr0 vcn vcndiode vss rppd w=0.5u l=42u ; 10 uA, 0.22 V across every NMOS under a cascode
xmnd vcndiode vcndiode vss vss sg13_lv_nmos w=4.2u l=1u ng=3 ; density of the cascodes

xm2 stack2 ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 ; half of xm0
xm2top vcp ibias stack2 vss sg13_lv_nmos w=20u l=1u ng=1
xr2 vcpdiode vcp vss rppd w=0.5u l=42u
xmpd vcpdiode vcpdiode vdd vdd sg13_lv_pmos w=4u l=0.35u ng=1 ; density of the PMOS cascodes

xmp3 cmref vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xr1 cmref vss vss rppd w=0.5u l=57u ; 10 uA into 30 kohm, near the input level
xc0 cmref vss cap_cmim w=8u l=8u

* SINK REPLICA
* One fifth of a half of the input stage, with its input at inlevel, sets the sink
* gate vbn so that the sinks take the tail share, the CMFB share and the top
* current. NMOS replicas use the main devices' own finger width and long
* channels, because this kit's NMOS threshold moves with both width and VDS.
xrt rtail vbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2
xri rfold inlevel rtail vdd sg13_lv_pmos w=7.2u l=0.35u ng=1
xrtop rtop vbp vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1
xrpc vbn vcp rtop vdd sg13_lv_pmos w=1.2u l=0.35u ng=1
xrnc vbn vcn rfold vss sg13_lv_nmos w=1.4u l=1u ng=1
xrsk rfold vbn vss vss sg13_lv_nmos w=4.2u l=1u ng=1
* On the supply ramp vbn charges its 1 pF from the 3 uA of xrtop alone, so the
* sinks lag the tail, the folding nodes rise and both outputs sit on vss, where
* the next edge kicks them below it. The follower lifts vbn while rfold is high
* and is off by 0.15 V or more once the replica runs.
xrsu vdd rfold vbn vss sg13_lv_nmos w=1u l=1u ng=1

* BIAS DECOUPLING
* The sink and cascode gates are shared by both halves, so a common-mode swing
* couples into them through the drain overlaps. Without these capacitors the
* bias nodes add a pole near 30 MHz to the common-mode loop.
* The ibias input arrives over a long wire from the bias block, so it is
* decoupled where it enters.
xcb0 ibias vss cap_cmim w=18u l=18u ; 0.5 pF
xcb1 vdd vbp cap_cmim w=26u l=26u ; 1 pF each
xcb2 vbn vss cap_cmim w=26u l=26u
xcb3 vcn vss cap_cmim w=26u l=26u
xcb4 vdd vcp cap_cmim w=26u l=26u

* INPUT STAGE
xmt tail vbp vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16 ; 80 uA
xin1 foldp inp tail vdd sg13_lv_pmos w=24u l=0.35u ng=4 ; gm/ID 13
xin2 foldn inn tail vdd sg13_lv_pmos w=24u l=0.35u ng=4
xsk1 foldp vbn vss vss sg13_lv_nmos w=21u l=1u ng=5 ; 75 uA
xsk2 foldn vbn vss vss sg13_lv_nmos w=21u l=1u ng=5
xnc1 firstp vcn foldp vss sg13_lv_nmos w=7u l=1u ng=5 ; 15 uA, long against DIBL
xnc2 firstn vcn foldn vss sg13_lv_nmos w=7u l=1u ng=5
xtop1 topp vbp vdd vdd sg13_lv_pmos w=15u l=0.5u ng=3 ; 15 uA
xtop2 topn vbp vdd vdd sg13_lv_pmos w=15u l=0.5u ng=3
xpc1 firstp vcp topp vdd sg13_lv_pmos w=6u l=0.35u ng=1 ; gm/ID 11
xpc2 firstn vcp topn vdd sg13_lv_pmos w=6u l=0.35u ng=1

* FIRST-STAGE SHORT
* firstp and firstn are shorted outside p2. Left open, the amplifier drives its
* outputs apart on the few millivolts between the summing nodes in p1 and the
* gap, and the Cf plates falling onto them at p2 took a summing node below vss.
* The gate opens on the rising p2, so the amplify phase keeps its whole length.
xeqn firstp p2b firstn vss sg13_lv_nmos w=2u l=0.5u ng=1 ; about 5 kohm with the PMOS at the slow corners, long for the lower threshold
xeqp firstp p2 firstn vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; 4 um cost 0.8 degrees of phase margin at ff_cold

* COMMON-MODE CONTROL
* Current steered into the folding nodes lifts the first stage and lowers the
* outputs, so a rising cmfb lowers the output common mode.
xmtc cmtail vbp vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16 ; 80 uA
xma vss cmfb cmtail vdd sg13_lv_pmos w=40u l=0.35u ng=8 ; gm/ID 16, about 5 mV of output CM per uA of mismatch
xmb1 foldp cmref cmtail vdd sg13_lv_pmos w=20u l=0.35u ng=4 ; half of xma, centres the output common mode on vcm with the CMFB switches' charge
xmb2 foldn cmref cmtail vdd sg13_lv_pmos w=20u l=0.35u ng=4

* OUTPUT STAGE
xdr1 outp firstp vdd vdd sg13_lv_pmos w=40u l=0.25u ng=8 ; 120 uA, gm/ID 12, short for the second pole
xdr2 outn firstn vdd vdd sg13_lv_pmos w=40u l=0.25u ng=8
xoc1 outp vcn midp vss sg13_lv_nmos w=49u l=1u ng=7 ; cascode density and length of xnc1
xoc2 outn vcn midn vss sg13_lv_nmos w=49u l=1u ng=7
xos1 midp vbn vss vss sg13_lv_nmos w=31u l=1u ng=7 ; sink density, 0.2 V under the cascode
xos2 midn vbn vss vss sg13_lv_nmos w=31u l=1u ng=7

* COMPENSATION
xrz1 firstp zp vss rppd w=1u l=17u ; 4.5 kohm puts the zero just above crossover
xcc1 zp outp cap_cmim w=12.6u l=12.6u ; 240 fF
xrz2 firstn zn vss rppd w=1u l=17u
xcc2 zn outn cap_cmim w=12.6u l=12.6u
.ends ota_core

* SWITCHED-CAPACITOR CMFB
.subckt ota_cmfb outp outn cmfb cmref vcm p1 p1b p2 p2b vdd vss
* The gate of xma puts about 130 fF on cmfb, and each move into p2 shifts the
* output common mode by the CMFB offset times (sense + gate) / sense. With
* 50 fF of sense that was 13 mV at ss_cold.
xsp outp cmfb cap_cmim w=8.1u l=8.1u ; 100 fF sense
xsn outn cmfb cap_cmim w=8.1u l=8.1u

* Refresh capacitors sit across the sense capacitors in p1 only, so the
* amplify phase does not carry them.
xrp topp botp cap_cmim w=8.1u l=8.1u ; refresh equal to sense, halves the error each cycle
xrn topn botn cap_cmim w=8.1u l=8.1u

* Between the phases each refresh capacitor floats with only its wiring to
* ground, so the channel charge of the opening switches moved both plates
* 0.37 V down at ff_cold and took botp 0.16 V below vss. The capacitors on the
* top plates hold botp above vss. They see only outp and vcm, never cmfb,
* but the injected charge that they keep still moves the output common mode,
* by 2.3 mV at ff_cold with 40 fF, so they are no larger than needed.
xgp topp vss cap_cmim w=3.7u l=3.7u                      $ 20 fF
xgn topn vss cap_cmim w=3.7u l=3.7u

* The NMOS of each transmission gate is long for its lower threshold near mid-supply.
xs1pn outp p1 topp vss sg13_lv_nmos w=1u l=0.5u ng=1
xs1pp outp p1b topp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xs1nn outn p1 topn vss sg13_lv_nmos w=1u l=0.5u ng=1
xs1np outn p1b topn vdd sg13_lv_pmos w=1u l=0.13u ng=1
xs2pn vcm p2 topp vss sg13_lv_nmos w=1u l=0.5u ng=1
xs2pp vcm p2b topp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xs2nn vcm p2 topn vss sg13_lv_nmos w=1u l=0.5u ng=1
xs2np vcm p2b topn vdd sg13_lv_pmos w=1u l=0.13u ng=1
xs3p cmfb p1 botp vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs3n cmfb p1 botn vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Dummies of the switches' own width take back the channel charge that xs3p
* and xs3n leave on cmfb at the end of p1. Without them the output common mode
* settles 15 mV high at tt.
xd3p cmfb p1b cmfb vss sg13_lv_nmos w=0.5u l=0.13u ng=2
xd3n cmfb p1b cmfb vss sg13_lv_nmos w=0.5u l=0.13u ng=2
xs4p cmref p2 botp vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs4n cmref p2 botn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends ota_cmfb

* OTA
.subckt ota inp inn outp outn ibias vcm p1 p1b p2 p2b vdd vss
xcore inp inn outp outn ibias cmfb cmref vcm p2 p2b vdd vss ota_core
xcmfb outp outn cmfb cmref vcm p1 p1b p2 p2b vdd vss ota_cmfb
.ends ota
