idac6: output current over all codes, linearity, range and compliance
.include board.inc
.include ../blocks/values.inc
.include ../blocks/idac6.sp

Vsup vsup 0 {vdd}
Xbw vsup vcc bondwire
Xib ib refpush i=20u

* output held at the bias block's reference-collector level (about 0.3 V), then 0.15 V under vcc
Vo out 0 0.3
Vd5 d5 0 0
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
Xd d5 d4 d3 d2 d1 d0 out ib vcc 0 idac6 nmul={dac_main_nmul} ndiv={dac_main_ndiv} wu={dac_main_wu} nref={dac_main_nref}
+ nfix={dac_main_nfix} wsw={dac_main_wsw}
.control
set num_threads=1
let iout = vector(64)
let ihi = vector(64)
let vsup = 0
let vlo = 0.3
let vhi = 0
let k = 0
let mono = 1
let dmax = 0
let imax = 0
let lsb = 0
op
let const.vsup = v(vsup)
let const.vhi = v(vsup) - 0.15
let const.k = 0
while k lt 64
  let x5 = floor(k/32)*vsup
  let x4 = (floor(k/16) - 2*floor(k/32))*vsup
  let x3 = (floor(k/8) - 2*floor(k/16))*vsup
  let x2 = (floor(k/4) - 2*floor(k/8))*vsup
  let x1 = (floor(k/2) - 2*floor(k/4))*vsup
  let x0 = (k - 2*floor(k/2))*vsup
  alter vd5 dc = $&x5
  alter vd4 dc = $&x4
  alter vd3 dc = $&x3
  alter vd2 dc = $&x2
  alter vd1 dc = $&x1
  alter vd0 dc = $&x0
  alter vo dc = $&vlo
  op
  let const.iout[k] = i(vo)
  alter vo dc = $&vhi
  op
  let const.ihi[k] = i(vo)
  let const.k = k + 1
end
let inom = 78.75*20u*3/7
let const.lsb = (iout[63] - iout[0])/63
let const.k = 1
while k lt 64
  let d = (iout[k] - iout[k-1])/lsb - 1
  if abs(d) gt dmax
    let const.dmax = abs(d)
  end
  if iout[k] le iout[k-1]
    let const.mono = 0
  end
  let e = (iout[k] - iout[0])/lsb - k
  if abs(e) gt imax
    let const.imax = abs(e)
  end
  let const.k = k + 1
end
let rmin = iout[0]/inom
let rmax = iout[63]/inom
let ehi = (ihi[63] - iout[63])/lsb
let ehi0 = (ihi[0] - iout[0])/lsb
let range_min = rmin
let range_max = rmax
let dnl_max_lsb = dmax
let inl_max_lsb = imax
let monotonic = mono
let err_vcc015_lsb = ehi
print range_min range_max dnl_max_lsb inl_max_lsb monotonic err_vcc015_lsb
.endc
.end
