* npn13G2 follower gain into 50 ohm a side against current and emitter count

.param ie=3m
.param nx=10

vss vss 0 0

* 190 ohm source at the IF collector level, differential
vsp sp vss dc {vdd-0.52} ac 0.5
vsn sn vss dc {vdd-0.52} ac 0.5 180
rsp sp bp 190
rsn sn bn 190

* followers on ideal sinks, collectors at the bypassed collector level
vc c vss {vdd-0.15}
xqp c bp ep vss npn13G2 Nx={nx}
xqn c bn en vss npn13G2 Nx={nx}
iep ep vss {ie}
ien en vss {ie}
rload ep en 100

* 3.5 mA is the ef_out working point
.control
compose nx_list values 4 8 10
compose ie_list values 2m 3m 3.5m 4m 5m
let n = 0
while n < 3
  let m = 0
  while m < 5
    let nx_now = const.nx_list[const.n]
    let ie_now = const.ie_list[const.m]
    set nx_text = "$&nx_now"
    set ie_text = "$&ie_now"
    alterparam nx = $nx_text
    alterparam ie = $ie_text
    reset
    ac lin 1 2e9 2e9
    let gain = mag(v(ep) - v(en))
    let cin = imag((v(sp) - v(bp)) / 190 / v(bp)) / (2 * pi * 2e9) * 1e15
    let ie_ma = $ie_text * 1e3
    echo row nx $nx_text ie_ma $&ie_ma gain $&gain cin_ff $&cin
    setplot const
    let m = const.m + 1
  end
  let n = const.n + 1
end
.endc
.end
