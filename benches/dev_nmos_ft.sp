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
let vgs_list = 0.50 + 0.01*vector(90)
let i = 0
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
  echo row vgs $vgs_now j_ma_um $&jd ft_ghz $&ft gm_id $&gmid
  let i = const.i + 1
  setplot const
end
.endc
.end
