MDAC switch resistance against node voltage

* Three copies of the MDAC, each with the phases and selects that close the
* switches under test. A 1 mV step across each closed switch gives its
* resistance while both of its terminals follow the swept node.

vdd vdd 0 {vdd}
vnode node 0 0.6
vrefp vrefp 0 0.85
vrefn vrefn 0 0.35

* FLIP SWITCHES (p2)
vfp fp node 0
vfn fn node 0
vop voutflipp node 1m
von voutflipn node 1m
xflip flip_s1p flip_s2p fp flip_s1n flip_s2n fn voutflipp voutflipn vrefp vrefn flip_vcm
+ 0 vdd vdd 0 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 mdac
vflipcm flip_vcm 0 0.6

* OUTPUT RESET (p1)
vrp voutresetp node 0
vrn voutresetn reset_vcm 0
vrcm reset_vcm node 1m
xreset reset_s1p reset_s2p reset_fp reset_s1n reset_s2n reset_fn voutresetp voutresetn vrefp vrefn reset_vcm
+ vdd 0 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 mdac

* REFERENCE SWITCHES (selhp: s2p to vrefp, s1n to vrefn)
vs2p ref_s2p 0 0.849
vs1n ref_s1n 0 0.351
xref ref_s1p ref_s2p ref_fp ref_s1n ref_s2n ref_fn ref_outp ref_outn vrefp vrefn ref_vcm
+ 0 vdd 0 vdd vdd 0 0 vdd 0 vdd 0 vdd vdd 0 mdac
vrefcm ref_vcm 0 0.6

.control
dc vnode 0.35 0.85 0.01
let rflipp = 1m / abs(vop#branch)
let rflipn = 1m / abs(von#branch)
let rresetp = 1m / abs(vrp#branch)
let flip = vecmax(rflipp)
let flip_n = vecmax(rflipn)
let reset = vecmax(rresetp)
if flip_n > flip
  let flip = flip_n
end
let refp = 1m / abs(vs2p#branch[0])
let refn = 1m / abs(vs1n#branch[0])
echo "ron_flip_max_ohm = $&flip"
echo "ron_reset_max_ohm = $&reset"
echo "ron_refp_ohm = $&refp"
echo "ron_refn_ohm = $&refn"
.endc
.end
