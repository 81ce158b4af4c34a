* cdac bit weights against the binary ratio
* The array alone, every port on a 0 V source. One 1 MHz AC run for each net gives the charge that a
* 1 V step on it puts on each top plate, so each bit's differential weight includes what reaches the
* other side's top plate, and each side is scaled by its own total top-plate capacitance.

Xarray xp xn sp sn p8 p7 p6 p5 p4 p3 p2 p1 p0 n8 n7 n6 n5 n4 n3 n2 n1 n0 vss cdac

* PORTS
Vxp xp 0 dc 0 ac 0
Vxn xn 0 dc 0 ac 0
Vvss vss 0 dc 0
Vsp sp 0 dc 0 ac 0
Vsn sn 0 dc 0 ac 0
Vp8 p8 0 dc 0 ac 0
Vp7 p7 0 dc 0 ac 0
Vp6 p6 0 dc 0 ac 0
Vp5 p5 0 dc 0 ac 0
Vp4 p4 0 dc 0 ac 0
Vp3 p3 0 dc 0 ac 0
Vp2 p2 0 dc 0 ac 0
Vp1 p1 0 dc 0 ac 0
Vp0 p0 0 dc 0 ac 0
Vn8 n8 0 dc 0 ac 0
Vn7 n7 0 dc 0 ac 0
Vn6 n6 0 dc 0 ac 0
Vn5 n5 0 dc 0 ac 0
Vn4 n4 0 dc 0 ac 0
Vn3 n3 0 dc 0 ac 0
Vn2 n2 0 dc 0 ac 0
Vn1 n1 0 dc 0 ac 0
Vn0 n0 0 dc 0 ac 0

.control
let omega = 2*pi*1e6

* Results go to the const plot, which every later run sees in full precision.
* TOTAL TOP-PLATE CAPACITANCE
foreach side p n
  alter vx$side acmag = 1
  ac lin 1 1e6 1e6
  let ct = -imag(i(vx$side))/omega
  set run = $curplot
  setplot const
  let ct_$side = {$run}.ct
  setplot $run
  alter vx$side acmag = 0
end

* DIFFERENTIAL WEIGHT OF EACH BOTTOM NET: volts between the top plates for 1 V on the net
foreach net sp p8 p7 p6 p5 p4 p3 p2 p1 p0 sn n8 n7 n6 n5 n4 n3 n2 n1 n0
  alter v$net acmag = 1
  ac lin 1 1e6 1e6
  let rise = imag(i(vxp))/omega/ct_p - imag(i(vxn))/omega/ct_n
  set run = $curplot
  setplot const
  let rise_$net = {$run}.rise
  setplot $run
  alter v$net acmag = 0
end
setplot const

* BITS 0 TO 8; an n-side bit raises xn, so its weight is the negative of the rise
let weight_p = vector(9)
let weight_n = vector(9)
let weight_p[0] = rise_p0
let weight_p[1] = rise_p1
let weight_p[2] = rise_p2
let weight_p[3] = rise_p3
let weight_p[4] = rise_p4
let weight_p[5] = rise_p5
let weight_p[6] = rise_p6
let weight_p[7] = rise_p7
let weight_p[8] = rise_p8
let weight_n[0] = -rise_n0
let weight_n[1] = -rise_n1
let weight_n[2] = -rise_n2
let weight_n[3] = -rise_n3
let weight_n[4] = -rise_n4
let weight_n[5] = -rise_n5
let weight_n[6] = -rise_n6
let weight_n[7] = -rise_n7
let weight_n[8] = -rise_n8

* ONE LSB FROM ALL EIGHTEEN BITS: a common scale error is the static row's gain, not a weight error
let unit = (mean(weight_p) + mean(weight_n))*9/(2*511)
let binary = vector(9)
let binary = 2^binary
let error_p = weight_p/unit - binary
let error_n = weight_n/unit - binary
let err_lsb = vecmax(abs(error_p))
let worst_n = vecmax(abs(error_n))
if worst_n > err_lsb
  let err_lsb = worst_n
end
let msb_p_n_lsb = (weight_p[8] - weight_n[8])/unit
let cs_p_units = rise_sp/unit
let cs_n_units = -rise_sn/unit
let ct_p_pf = ct_p*1e12
let ct_n_pf = ct_n*1e12
let unit_ff = unit*ct_p*1e15

print error_p error_n
echo "err_lsb = $&err_lsb"
echo "msb_p_n_lsb = $&msb_p_n_lsb"
echo "cs_p_units = $&cs_p_units"
echo "cs_n_units = $&cs_n_units"
echo "ct_p_pf = $&ct_p_pf"
echo "ct_n_pf = $&ct_n_pf"
echo "unit_ff = $&unit_ff"
.endc

.end
