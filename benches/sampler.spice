amendedsamplestage sampled-and-held spectrum of the sampling network
.include ../cells/sampler.spice
.include ../cells/bootstrap.spice
.include ../cells/clockgen.spice
.include ../cells/mdac.spice

* SUPPLY AND REFERENCES THROUGH 20 OHM
vsupply vdd 0 {vdd}
vrefp_src refp_src 0 0.85
vrefn_src refn_src 0 0.35
vcm_src cm_src 0 0.6
rrefp refp_src vrefp 20
rrefn refn_src vrefn 20
rcm cm_src vcm 20

* CLOCK THROUGH 50 OHM
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
rclk clk_src clk 50

* TONE THROUGH 25 OHM
* 15 cycles in 32 samples at 20 MS/s, 1.0 Vpp differential about 0.6 V.
* The run has no noise, so every spur is a harmonic, and with 15 cycles each
* harmonic up to the 15th folds onto a bin of its own.
vinp_src srcp 0 sin(0.6 0.25 9.375meg)
vinn_src srcn 0 sin(0.6 -0.25 9.375meg)
rinp srcp vinp 25
rinn srcn vinn 25

xclock clk p1 p1b p1e p1eb pre preb p1d p1db p2 p2b p2e p2eb pc pcb vdd 0 clockgen
xsamp vinp vinn vrefn p1 p1b p1e p1eb pre preb p1d p1db
+ s1p s2p fp xp uap ubp chp clp s1n s2n fn xn uan ubn chn cln vdd 0 sampler

* MDAC AT D = 0
* selhn and sellp follow p2, so one Cs unit of each half goes to each reference.
* The outputs are held at vcm, so the summing nodes keep the held charge.
xmdac s1p s2p fp s1n s2n fn voutp voutn vrefp vrefn vcm p1 p1b p2 p2b
+ 0 vdd p2 p2b p2 p2b 0 vdd vdd 0 mdac
rholdp cm_src voutp 20
rholdn cm_src voutn 20

.save v(xp) v(xn)
* 100 ps print step: the held values move by under 40 uV against a 20 ps step.
* The run starts from zero (uic) because the operating point of the clock
* generator with the floating bootstrap nodes does not converge at ss_cold.
* Trapezoidal integration takes a sixth less time than gear here.
.options method=trap
.tran 100p 1700n uic

.control
run

* Two conversions settle the boost capacitors. Conversion k samples on the clk
* fall at (k + 2) 50 ns + 25 ns and is read 0.5 ns before the next clk rise,
* about 1 ns before p2 falls.
* held.txt takes one value a line, as measure.sfdr_post reads it.
let samples = 32
let summing = v(xp) - v(xn)
shell rm -f held.txt
let k = 0
while k < samples
  let at_held = (k + 3) * 50n - 0.5n
  meas tran held_k find summing at=$&at_held
  echo "$&held_k" >> held.txt
  let k = k + 1
end
.endc
.end
