nmos_sweep: gm/ID and fT table of sg13_lv_nmos (rfmode = 0) for sizing/size.py
* One 10 um, L = 0.13 um device of two 5 um fingers at Vds = 0.45 V (M1's Vds at typical), Vgs
* swept 0.30 to 0.90 V. At each point: the drain current (op), and from a 1 GHz AC run the
* y-parameters: Cgg = Im(y11)/w, Cgd = -Im(y12)/w, gm = Re(y21), gds = Re(y22).
* The corner's model section is given by size.py through the CORNER and TEMP lines below.
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vgs=0.6 vgac=1 vdac=0
Vd d 0 dc 0.45 ac {vdac}
Vg g 0 dc {vgs} ac {vgac}
XM1 d g 0 0 sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=0
.control
set num_threads=1
let vlist = vector(31)*0.02 + 0.30
let k = 0
echo "vgs id gm gds cgg cgd" > nmos_table.txt
while k < length(vlist)
  let v = vlist[k]
  alterparam vgs = $&v
  alterparam vgac = 1
  alterparam vdac = 0
  reset
  op
  let idq = -i(vd)
  set idt = "$&idq"
  ac lin 1 1e9 1e9
  let y11 = -i(vg)
  let y21 = -i(vd)
  set cg = "$&y11"
  let cggv = imag(y11)/(2*pi*1e9)
  let gmv = real(y21)
  set cgg = "$&cggv"
  set gm = "$&gmv"
  alterparam vgac = 0
  alterparam vdac = 1
  reset
  ac lin 1 1e9 1e9
  let y12 = -i(vg)
  let y22 = -i(vd)
  let cgdv = -imag(y12)/(2*pi*1e9)
  let gdsv = real(y22)
  set cgd = "$&cgdv"
  set gds = "$&gdsv"
  echo "$&v $idt $gm $gds $cgg $cgd" >> nmos_table.txt
  destroy all
  let k = k + 1
end
.endc
.end
