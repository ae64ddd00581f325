amendedsamplestage oxide and junction stress, power-up, full-scale levels, then a tone past full scale
.include ../cells/stage.spice
.include next_stage.spice

* SUPPLY, BIAS AND REFERENCES RAMP TOGETHER OVER 600 NS
vsupply vdd 0 pwl(0 0 600n {vdd})
ibias vdd ibias pwl(0 0 600n 20u)
vrefp_src refp_src 0 pwl(0 0 600n 0.85)
vrefn_src refn_src 0 pwl(0 0 600n 0.35)
vcm_src cm_src 0 pwl(0 0 600n 0.6)
rrefp refp_src vrefp 20
rrefn refn_src vrefn 20
rcm cm_src vcm 20

* INPUT: COMMON MODE RAMP, FULL-SCALE LEVELS, THEN THE TONE
* Each level is set 10 ns into p2 and is tracked through the next p1, so the boosted gates rise
* from an input at 0.85 V on either half twice. A level moves in 2 ns, 16 times the slew of a
* full-scale tone at Nyquist.
vincm incm 0 pwl(0 0 600n 0.6)
vlevelp levelp incm pwl(0 0 635n 0 637n 0.25 685n 0.25 687n -0.25 735n -0.25 737n 0.25
+ 785n 0.25 787n -0.25 835n -0.25 837n 0)
vleveln leveln incm pwl(0 0 635n 0 637n -0.25 685n -0.25 687n 0.25 735n 0.25 737n -0.25
+ 785n -0.25 787n 0.25 835n 0.25 837n 0)
vtonep srcp levelp sin(0 0.275 9.53125meg 850n)
vtonen srcn leveln sin(0 -0.275 9.53125meg 850n)
rinp srcp vinp 25
rinn srcn vinn 25

* CLOCK RUNS FROM THE START AND FOLLOWS THE SUPPLY
vclk_unit clk_unit 0 pulse(0 1 0 100p 100p 24.9n 50n)
bclk clk_src 0 v = v(vdd) * v(clk_unit)
rclk clk_src clk 50

xdut vinp vinn vrefp vrefn vcm ibias clk voutp voutn dh dl p2 p2e vdd 0 stage
xload voutp voutn p2 p2e vrefn tpp snp tpn snn vdd 0 next_stage

* Four full-scale levels and eight conversions of the tone after the ramp
.tran 0.2n 1250n uic

.control
run
listing e > listing.txt
shell PYTHONPATH=$ROOT python3 -m measure.stress_nodes listing.txt write.cmd
source write.cmd
.endc
.end
