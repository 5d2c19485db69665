* sg13_lv_nmos fT and gm/ID against current density, at the pair's bias

.param vgs=0.9

* two 1 um fingers, source lifted to the tail voltage, bulk at VSS
vd d 0 0.80
vg g 0 dc {0.18 + vgs} ac 1
vs s 0 0.18
xm1 d g s 0 sg13_lv_nmos w=2u l=0.13u ng=2

.control
* fT from |h21| at 2 GHz, where h21 still falls as 1/f
let width_um = 2
let j_op = 0.10
let vgs_list = 0.50 + 0.01*vector(90)
let i = 0
let ft_best = 0
let gap_best = 1e9
set peak = "none"
set at_op = "none"
while i < 90
  let v = const.vgs_list[i]
  set vgs_now = $&v
  alterparam vgs = $vgs_now
  reset
  op
  let id_now = -i(vd)
  set id_text = $&id_now
  ac lin 1 2e9 2e9
  let ft = 2 * mag(i(vd)) / mag(i(vg))
  let gmid = -real(i(vd)) / $id_text
  let jd = $id_text * 1e3 / const.width_um
  let gap = abs(jd - const.j_op)
  echo row vgs $vgs_now j_ma_um $&jd ft_ghz $&ft gm_id $&gmid
  if ft > const.ft_best
    let const.ft_best = ft
    set peak = ( $&jd $&ft $&gmid $vgs_now )
  end
  if gap < const.gap_best
    let const.gap_best = gap
    set at_op = ( $&jd $&ft $&gmid $vgs_now )
  end
  let i = const.i + 1
  setplot const
end
echo jpft_ma_um = $peak[1]
echo ft_peak_ghz = $peak[2]
echo gmid_peak = $peak[3]
echo vgs_peak_v = $peak[4]
echo j_op_ma_um = $at_op[1]
echo ft_op_ghz = $at_op[2]
echo gmid_op = $at_op[3]
echo vgs_op_v = $at_op[4]
.endc
.end
