nmos_sweep: gm/ID and fT table of sg13_lv_nmos (rfmode = 0) for sizing/size.py
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vgs=0.6 vgac=1 vdac=0
* M1's Vds at typical
Vd d 0 dc 0.45 ac {vdac}
Vg g 0 dc {vgs} ac {vgac}
* two 5 um fingers
XM1 d g 0 0 sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=0
.control
set num_threads=1
let vlist = vector(31)*0.02 + 0.30
let k = 0
echo "vgs id gm gds cgg cgd" > nmos_table.txt
* Vgs 0.30 to 0.90 V: drain current, then y-parameters at 1 GHz
while k < length(vlist)
  let v = vlist[k]
  alterparam vgs = $&v
  alterparam vgac = 1
  alterparam vdac = 0
  reset
  op
  let idq = -i(vd)
  set idt = "$&idq"
  * gate drive: Cgg = Im(y11)/w, gm = Re(y21)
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
  * drain drive: Cgd = -Im(y12)/w, gds = Re(y22)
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
