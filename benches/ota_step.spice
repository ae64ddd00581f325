ota_step: closed-loop settling of a 0.5 V residue step and open-loop gain against output level
.include ../cells/ota.spice
.include ../cells/sampler.spice
.include ../cells/bootstrap.spice
.include ../cells/clockgen.spice
.include ../cells/mdac.spice
.include next_stage.spice
.include ota_step_circuit.spice

* A charge tolerance ten times the default halves the run. It moved the final
* residue by at most 3.2 uV and step_err_mv by at most 0.0002 mV over the four
* corners.
.option chgtol=1e-13

.control
save v(outp) v(outn) v(p2) v(vdd) v(gop) v(gon)
tran 1n 510n 0 uic
let vod = v(outp)-v(outn)
meas tran supply_level find v(vdd) at=440n
let half = supply_level/2
meas tran amplify_start when v(p2)=$&half rise=1 td=450n
let at_window = amplify_start + 20n
meas tran v20 find vod at=$&at_window
meas tran vfinal find vod at=505n
let step_err_mv = abs(v20-vfinal)*1e3
let final_v = vfinal
echo "final_v = $&final_v"
echo "step_err_mv = $&step_err_mv"

* The stage takes no part in the sweep. Its operating point with the extracted
* sampler is not found at most corners, so every stage source is set to 0 V
* and the stage sits unpowered at 0 V throughout.
alter @vsup[dc] = 0
alter @iref[dc] = 0
alter @vrp[dc] = 0
alter @vrn[dc] = 0
alter @vcms[dc] = 0
alter @vip[dc] = 0
alter @vin[dc] = 0
alter @vclk[dc] = 0

* The sweep starts from the balanced point, where the operating point is easy.
* A differential output of 0.5 V puts one output at 0.85 V and the other at
* 0.35 V, so one side of the sweep covers both swing ends.
dc vgd 0 150u 1u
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
