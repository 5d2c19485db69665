* npn13G2 fT against collector current, one emitter and the quad's emitter count

.param ib=2u
.param nx=1

* VCE of a quad device at the typical bias
vc c 0 1.0
ib 0 b dc {ib} ac 1
ve e 0 0
xq1 c b e 0 npn13G2 Nx={nx}

.control
* fT from |h21| at 20 GHz, where h21 still falls as 1/f
let ib_list = 1u * 1.12^vector(72)
let i = 0
while i < 72
  let v = const.ib_list[i]
  set ib_now = $&v
  alterparam ib = $ib_now
  reset
  op
  let ic_now = -i(vc) * 1e3
  let vbe_now = v(b)
  set ic_text = $&ic_now
  set vbe_text = $&vbe_now
  ac lin 1 20e9 20e9
  let ft = 20 * mag(i(vc))
  echo row ic_ma $ic_text vbe $vbe_text ft_ghz $&ft
  let i = const.i + 1
  setplot const
end
.endc
.end
