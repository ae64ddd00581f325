plate capacitance acting after sampling against the held reading (test case, ideal elements)
.param vin=0.8 kplate=0.0 driven=1
vin in 0 {vin}
vref ref 0 0.35
vrp rp 0 0.6
vsx sx 0 pwl(0 1 10n 1 10.1n 0)
vsp sp 0 pwl(0 1 11n 1 11.1n 0)
vdrive dr 0 pwl(0 0 13n 0 13.1n {driven})
.model sw sw vt=0.5 vh=0 ron=10 roff=1e15
s1 x ref sx 0 sw
s2 p in sp 0 sw
s3 p rp dr 0 sw
cs p x 125f
cx x 0 20f
cplate p 0 c='20f * (1 + kplate * v(p))'
iinject 0 p pwl(0 0 11.5n 0 11.6n 10u 12.5n 10u 12.6n 0)
.tran 10p 20n
.control
run
meas tran held find v(x) at=19n
echo "held_v = $&held"
.endc
.end
