* A charge tolerance ten times the default halves the run. It moved the final
* residue by at most 3.2 uV and step_err_mv by at most 0.0002 mV over the four
* corners.
.option chgtol=1e-13
* The step error is a term of microvolts in the model, so 1e-3 serves.
.options reltol=1e-3

.control
save v(outp) v(outn) v(p2) v(vdd) v(gop) v(gon) v(gip) v(gcm)
tran 1n 510n 0 uic
let vod = v(outp)-v(outn)
meas tran supply_level find v(vdd) at=440n
let half = supply_level/2
meas tran amplify_start when v(p2)=$&half rise=1 td=450n
let at_window = amplify_start + 20n
meas tran v20 find vod at=$&at_window
meas tran vfinal find vod at=505n
let step_error = vfinal - v20
echo "step_size_v = $&vfinal"
echo "step_error_v = $&step_error"

* STAGE OFF FOR THE OPEN-LOOP RUNS
alter @vsup[dc] = 0
alter @iref[dc] = 0
alter @vrp[dc] = 0
alter @vrn[dc] = 0
alter @vcms[dc] = 0
alter @vip[dc] = 0
alter @vin[dc] = 0
alter @vclk[dc] = 0

* TRANSFER, EACH SIDE FROM THE BALANCED POINT
* vgd is half the differential input, because egn mirrors it onto gin.
dc vgd 0 200u 2u
let vout_rise = v(gop)-v(gon)
let vin_rise = 2*v(gip,gcm)
wrdata transfer_rise.txt vin_rise vout_rise
dc vgd 0 -200u -2u
let vout_fall = v(gop)-v(gon)
let vin_fall = 2*v(gip,gcm)
wrdata transfer_fall.txt vin_fall vout_fall

.endc
.end
