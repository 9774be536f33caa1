ffe_driver dc point, far end attached, tt
.include ../../build/kit/tt.spice
.include ../../spice/bias.sp
.include ../../spice/ffe_driver.sp

* supplies, the driver on its own source
Vdd vdd 0 {vdd}
Vdriver vdd_driver 0 {vdd}

* bench bias current with its source resistance
Ibias vdd ibias 100u
Rbias vdd ibias 200k
Ven en 0 {vdd}
Xbias ibias en vbn vdd 0 bias

* mux levels at tt: main data 1, tap data 0
Vmainp mainp 0 0.64
Vmainn mainn 0 0.30
Vprep prep 0 0.30
Vpren pren 0 0.64
Vpostp postp 0 0.30
Bpostn postn 0 v = 0.94 - v(postp)

* code bits decoded from two swept sources
Vpost_code post_code 0 0
Vpre_code pre_code 0 0
Bpost0 post0 0 v = {vdd}*(floor(v(post_code)/1+0.01) - 2*floor(v(post_code)/2+0.01))
Bpost1 post1 0 v = {vdd}*(floor(v(post_code)/2+0.01) - 2*floor(v(post_code)/4+0.01))
Bpost2 post2 0 v = {vdd}*(floor(v(post_code)/4+0.01) - 2*floor(v(post_code)/8+0.01))
Bpost3 post3 0 v = {vdd}*(floor(v(post_code)/8+0.01) - 2*floor(v(post_code)/16+0.01))
Bpost4 post4 0 v = {vdd}*(floor(v(post_code)/16+0.01) - 2*floor(v(post_code)/32+0.01))
Bpost5 post5 0 v = {vdd}*(floor(v(post_code)/32+0.01) - 2*floor(v(post_code)/64+0.01))
Bpre0 pre0 0 v = {vdd}*(floor(v(pre_code)/1+0.01) - 2*floor(v(pre_code)/2+0.01))
Bpre1 pre1 0 v = {vdd}*(floor(v(pre_code)/2+0.01) - 2*floor(v(pre_code)/4+0.01))
Bpre2 pre2 0 v = {vdd}*(floor(v(pre_code)/4+0.01) - 2*floor(v(pre_code)/8+0.01))
Bpre3 pre3 0 v = {vdd}*(floor(v(pre_code)/8+0.01) - 2*floor(v(pre_code)/16+0.01))

Xdriver mainp mainn prep pren postp postn pre0 pre1 pre2 pre3
+ post0 post1 post2 post3 post4 post5 vbn txp txn vdd_driver 0 ffe_driver

* channel dc path and floating far end, opened above dc by the choke
Rfar txp far 100
Lfar far txn 1

* small-signal probes, one side injected while the other is held
Iprobe_p 0 txp dc 0 ac 0
Iprobe_n 0 txn dc 0 ac 0
Chold_p txp 0 1e-30
Chold_n txn 0 1e-30

.control
set width=160
set noaskquit

* every post code at pre 0, then post 0 and 63 at pre 15
dc vpost_code 0 63 1
alter vpre_code dc = 15
dc vpost_code 0 63 63
alter vpre_code dc = 0

foreach plotname dc1 dc2
  setplot $plotname
  let sum_ma = -i(vdriver)*1000
  let out_low = v(txn)*(v(txn) le v(txp)) + v(txp)*(v(txn) gt v(txp))
  let out_high = v(txp)*(v(txn) le v(txp)) + v(txn)*(v(txn) gt v(txp))

  * an off tail adds 1 V so that only the tails that are on count
  let tail_vds_min = v(xdriver.main_source) - v(xdriver.main_degen)
  foreach tap post0 post1 post2 post3 post4 post5 pre0 pre1 pre2 pre3
    foreach side main tap
      let vds = v(xdriver.x{$tap}_0.{$side}_source) - v(xdriver.x{$tap}_0.{$side}_degen) + (v(xdriver.{$tap}_$side) lt 0.1)
      let tail_vds_min = tail_vds_min*(tail_vds_min le vds) + vds*(tail_vds_min gt vds)
    end
  end
  print v(post_code) v(pre_code) sum_ma out_low out_high tail_vds_min v(vbn)
end

* output resistance at 1 MHz and capacitance at 8 GHz, both sides, post 0 and 63
echo "post side rout_ohm c_driver_ff"
foreach code 0 63
  alter vpost_code dc = $code
  foreach side p n
    alter iprobe_p acmag = 0
    alter iprobe_n acmag = 0
    alter chold_p = 1
    alter chold_n = 1
    alter iprobe_$side acmag = 1
    alter chold_$side = 1e-30
    ac lin 1 1e6 1e6
    let rout = real(v(tx$side))
    set rout_ohm = $&rout
    ac lin 1 8e9 8e9
    let c_driver = imag(1/v(tx$side))/(2*pi*8e9)*1e15
    echo "$code $side $rout_ohm $&c_driver"
  end
end
alter chold_p = 1e-30
alter chold_n = 1e-30

* de-emphasis at post 63 from dc levels, post data 0 then 1
alter vpost_code dc = 63
dc vpostp 0.30 0.64 0.34
let diff = v(txp) - v(txn)
let transition = diff[0]
let steady = diff[1]
let deemph_db = 20*log10(abs(transition/steady))
echo "transition_v $&transition steady_v $&steady deemph_db $&deemph_db"
.endc
.end
