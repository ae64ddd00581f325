.subckt mdac s1p s2p fp s1n s2n fn voutp voutn vrefp vrefn vcm p1 p1b p2 p2b
+ selhp selhpb selhn selhnb sellp sellpb selln sellnb vdd vss

* REFERENCE SWITCHES
* vrefp goes through PMOS and vrefn through NMOS, at most 500 ohm at
* ss_cold, so 60 ps with a 125 fF unit.
xrhp s2p selhpb vrefp vdd sg13_lv_pmos w=10u l=0.13u ng=2
xrhn s2p selhn vrefn vss sg13_lv_nmos w=10u l=0.13u ng=2
xrlp s1p sellpb vrefp vdd sg13_lv_pmos w=10u l=0.13u ng=2
xrln s1p selln vrefn vss sg13_lv_nmos w=10u l=0.13u ng=2
xrhnp s1n selhnb vrefp vdd sg13_lv_pmos w=10u l=0.13u ng=2
xrhpn s1n selhp vrefn vss sg13_lv_nmos w=10u l=0.13u ng=2
xrlnp s2n sellnb vrefp vdd sg13_lv_pmos w=10u l=0.13u ng=2
xrlpn s2n sellp vrefn vss sg13_lv_nmos w=10u l=0.13u ng=2

* FLIP SWITCHES
* Transmission gates passing 0.35 to 0.85 V. The NMOS is long because the
* kit's threshold falls with length, which keeps it on near mid-supply at
* ss_cold where the PMOS alone is weak. At most 950 ohm at ss_cold.
xfpn fp p2 voutp vss sg13_lv_nmos w=16u l=0.5u ng=2
xfpp fp p2b voutp vdd sg13_lv_pmos w=16u l=0.13u ng=2
xfnn fn p2 voutn vss sg13_lv_nmos w=16u l=0.5u ng=2
xfnp fn p2b voutn vdd sg13_lv_pmos w=16u l=0.13u ng=2

* OUTPUT RESET
* The residue does not depend on the reset level, so 2.7 kohm at ss_cold is enough
xopn voutp p1 vcm vss sg13_lv_nmos w=6u l=0.5u ng=1
xopp voutp p1b vcm vdd sg13_lv_pmos w=6u l=0.13u ng=1
xonn voutn p1 vcm vss sg13_lv_nmos w=6u l=0.5u ng=1
xonp voutn p1b vcm vdd sg13_lv_pmos w=6u l=0.13u ng=1

* WIRE LOADS
xw1 voutp vss cparasitic c=10f
xw2 voutn vss cparasitic c=10f
.ends mdac
