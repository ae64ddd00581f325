# Blocks and their ports

Each leaf is one hand-written SPICE subcircuit in cells/. The top level cells/stage.spice only connects them. Port order below is the order of the .subckt line.

## Conventions

- Supplies are vdd and vss. Every MOS bulk goes to vss (NMOS) or vdd (PMOS) unless its comment says otherwise (the bootstrap's floating n-wells, and the sampling switches' isolated p-wells).
- Devices are sg13_lv_nmos and sg13_lv_pmos. Junction areas come from the kit's subcircuit defaults (as = 0), which compute them from w, l and ng.
- Capacitors are cap_cmim, with the top plate (PLUS) on the high-impedance side: summing nodes and comparator inputs.
- Wire loads are the kit's cparasitic on nodes whose wiring spans a block, except in the sampler and its bootstraps, which are drawn and simulated extracted.
- A phase X has its complement Xb. A phase is active high.
- The differential input is vinp - vinn. The p-half samples vinp, the n-half vinn.

## Clock phases

clockgen makes every phase from clk (20 MHz, high for the first half of the period). Phases are defined by their order, which holds at every corner.

| Phase | Role | Order |
|---|---|---|
| p1 | bootstrap enable, track, output reset | rises after p2 has fallen, with at least 0.4 ns between them at ff_cold; falls after p1e |
| p1e | bottom-plate switches (summing and comparator-side nodes to vrefn) | falls first after the clk fall; this is the sampling instant |
| pre | precharge pulse of the bootstrap's gate transmission gate | rises with p1; lasts about 1 ns at tt, long enough for the gate to reach VIN within 5 mV at ss_cold |
| p1d | connects the boost capacitor to the switch gate | rises after pre has fallen; falls with p1 |
| p2 | amplify, sub-ADC threshold switches, flip switches | rises after p1 has fallen, with at least 0.4 ns between them at ff_cold |
| p2e | sampling edge of the next stage (its bottom-plate switches) | high with p2; falls before p2 at every corner |
| pc | StrongARM clock | rises after the threshold charge has settled (about 2 ns into p2 at tt); falls no later than p2; low during p1 |

## Leaf ports

### bootstrap (one per half)

`bootstrap vin vg p1 p1b pre preb p1d p1db vdd vss`

| Port | Meaning |
|---|---|
| vin | input of the half, after the 25 ohm source |
| vg | boosted gate, drives every sampling switch of the half |

### sampler

`sampler vinp vinn vrefn p1 p1b p1e p1eb pre preb p1d p1db s1p s2p fp xp uap ubp chp clp s1n s2n fn xn uan ubn chn cln vdd vss`

| Port | Meaning |
|---|---|
| s1p, s2p | input-side plates of the two Cs units of the p-half (125 fF each) |
| fp | input-side plate of Cf of the p-half (two 125 fF units) |
| xp | summing node of the p-half (top plates of s1p, s2p, fp) |
| uap | p-half sub-ADC plate group switched to vrefp in p2 (3 units: 2 on chp, 1 on clp) |
| ubp | p-half sub-ADC plate group switched to vrefn in p2 (5 units: 2 on chp, 3 on clp) |
| chp, clp | p-side comparator inputs of the high and low comparators |
| n-half ports | the same for vinn; uan holds 1 unit on chn and 2 on cln, ubn holds 3 on chn and 2 on cln |

Unit sub-ADC capacitor 20 fF. The threshold switches hold the plates for one non-overlap delay after p2 falls and release them before p1d, so p1e never resets the top plates while the bottom plates float. In p1 every plate follows its half's input through its own switch on the boosted gate, and xp, xn, chp, chn, clp, cln are held at vrefn by NMOS p1e switches. The switches of each half sit in isolated p-wells (wellp, welln) at about 40 mV, which an NMOS divider from vrefn sets and a PMOS capacitor to vdd holds. The thresholds follow from the unit counts: the high comparator sees (vrefp + vrefn)/2 on its p side and (vrefp + 3 vrefn)/4 on its n side, a difference of +VREF/4.

### clockgen

`clockgen clk p1 p1b p1e p1eb pre preb p1d p1db p2 p2b p2e p2eb pc pcb vdd vss`

Delay stages are minimum inverters charging a MIM capacitor, each followed by a restoring inverter, and every stacked gate carries a small capacitor on its inner node, so no edge kicks a node past a rail. p1, p1b, p1d and p1db carry 40 fF each against the kicks of the bootstraps' coupling capacitors.

Each complementary pair leaves its own driver. preb switches 10 to 80 ps behind pre, and p1b rises 25 to 75 ps after p1 falls but falls ahead of p1's rise, so a node still held at its rail by one phase is never kicked past it by the other.

### ota

`ota inp inn outp outn ibias vcm p1 p1b p2 p2b vdd vss`

outp - outn = A (inp - inn). The stage connects xp to inn and xn to inp, so the feedback through Cf is negative. ibias sinks 20 uA into a diode-connected NMOS. The input common mode is vrefn (0.35 V) and the output common mode is held at vcm by switched-capacitor CMFB clocked by p1 and p2. Outside p2 a transmission gate shorts the two first-stage outputs, so the open-loop amplifier cannot drive its outputs apart before the amplify phase closes the loop.

### subadc

`subadc chp chn clp cln uap ubp uan ubn vrefp vrefn p1 p1b p2 p2b pc pcb selhp selhpb selhn selhnb sellp sellpb selln sellnb dh dl vdd vss`

| Port | Meaning |
|---|---|
| uap, uan | to vrefp through PMOS threshold switches from p2 until one non-overlap delay after p2 falls |
| ubp, ubn | to vrefn through NMOS threshold switches over the same interval |
| dh | 1 when VIN > +VREF/4 (high comparator: chn above chp) |
| dl | 1 when VIN > -VREF/4 (low comparator: cln above clp) |
| selhp, selhn | high comparator resolved with dh = 1 or dh = 0, within p2 |
| sellp, selln | low comparator resolved with dl = 1 or dl = 0, within p2 |

Each select rises only from its own comparator's ready signal. A deadline derived from pc forces a comparator that has not resolved to one side, so exactly one select of each pair is high for the rest of p2. dh and dl come from the same latched values as the selects and hold from the select until the next p2.

### mdac

`mdac s1p s2p fp s1n s2n fn voutp voutn vrefp vrefn vcm p1 p1b p2 p2b selhp selhpb selhn selhnb sellp sellpb selln sellnb vdd vss`

| Select | Connects |
|---|---|
| selhp | s2p to vrefp (PMOS), s1n to vrefn (NMOS) |
| selhn | s2p to vrefn (NMOS), s1n to vrefp (PMOS) |
| sellp | s1p to vrefp (PMOS), s2n to vrefn (NMOS) |
| selln | s1p to vrefn (NMOS), s2n to vrefp (PMOS) |

So D = +1 puts both p-half Cs units on vrefp and both n-half units on vrefn, D = 0 puts one unit of each half on each reference, and D = -1 the reverse of D = +1. In p2 fp connects to voutp and fn to voutn. In p1 the outputs are reset.

## Stage

`stage vinp vinn vrefp vrefn vcm ibias clk voutp voutn dh dl p2 p2e vdd vss`

p2 and p2e are buffered copies for the next stage, which tracks the residue while p2 is high and samples it on the fall of p2e.
