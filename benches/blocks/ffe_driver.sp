ffe_driver dc point, far end attached, inputs from the muxes
.include header.spice
.include ../../spice/bias.sp
.include ../../spice/cml_clkbuf.sp
.include ../../spice/cml_mux.sp
.include ../../spice/ffe_driver.sp

* supplies, the driver on its own source
Vdd vdd 0 {vdd}
Vmux vdd_mux 0 {vdd}
Vdriver vdd_driver 0 {vdd}

* the corner's rfac, read for the termination in the stack figure
Vrfac rfac 0 {rfac}

* bench bias current with its source resistance
Ibias vdd ibias 100u
Rbias vdd ibias 200k
Ven en 0 {vdd}
Xbias ibias en vbn vdd 0 bias

* An operating point from scratch at some codes failed at ss and 0 C, with ibias running away while
* the replica was off. Starting the bias loop near its level avoids it.
.nodeset v(ibias)={0.65*vdd} v(vbn)={0.65*vdd}

* clock held high, so each mux passes its h input: main data 1, tap data 0
Vck8 ck8 0 {vdd}
Vck8b ck8b 0 0
Vone one 0 {vdd}
Vzero zero 0 0
Vpost_data post_data 0 0
Bpost_datab post_datab 0 v = {vdd} - v(post_data)
Xclock ck8 ck8b vbn clkp clkn vdd_mux 0 cml_clkbuf
Xmux_main one zero one zero clkp clkn vbn mainp mainn vdd_mux 0 cml_mux
Xmux_pre zero one zero one clkp clkn vbn prep pren vdd_mux 0 cml_mux
Xmux_post post_data post_datab post_data post_datab clkp clkn vbn postp postn vdd_mux 0 cml_mux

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
save all @n.xdriver.nmain_p[vdssat]
let supply_v = @vdd[dc]
let termination = 52*@vrfac[dc]
set supply = $&supply_v
set termination = $&termination

* every post code at pre 0, then post 0 and 63 at pre 15
* Each code gets its own operating point: a dc sweep carried over from the code before settled
* at ff on a false solution with vbn near -900 V.
let sum_min_ma = 1e3
let sum_max_ma = 0
let out_low_min_v = 1e3
let tail_vds_min_v = 1e3
let pair_margin_min_v = 1e3
let ibias_v = -1e3
let main_high_v = 0
let main_low_v = 0
let case = 0
echo "post pre sum_ma out_low out_high tail_vds_min vbn"
while case < 66
  let post = case*(case lt 64) + 63*(case eq 65)
  let pre = 15*(case ge 64)
  alter vpost_code dc = post
  alter vpre_code dc = pre
  op
  if (v(vbn) le 0) or (v(vbn) ge $supply) or (v(txn) le 0) or (v(txp) gt $supply + 0.01)
    echo error: false operating point at post $&post pre $&pre, vbn $&v(vbn) txn $&v(txn)
  end
  let sum = -i(vdriver)*1000
  let out_low = v(txn)*(v(txn) le v(txp)) + v(txp)*(v(txn) gt v(txp))
  let out_high = v(txp)*(v(txn) le v(txp)) + v(txn)*(v(txn) gt v(txp))

  * an off tail adds 1 V so that only the tails that are on count
  let tail_vds = v(xdriver.main_source) - v(xdriver.main_degen)
  foreach tap post0 post1 post2 post3 post4 post5 pre0 pre1 pre2 pre3
    foreach side main tap
      let vds = v(xdriver.x{$tap}.{$side}_source) - v(xdriver.x{$tap}.{$side}_degen) + (v(xdriver.{$tap}_$side) lt 0.1)
      let tail_vds = tail_vds*(tail_vds le vds) + vds*(tail_vds gt vds)
    end
  end

  * the fixed main pair carries 3.725 mA into txn at every code here
  let pair_margin = v(txn) - v(xdriver.main_source) - @n.xdriver.nmain_p[vdssat]
  echo "$&post $&pre $&sum $&out_low $&out_high $&tail_vds $&v(vbn)"
  let sum_min_ma = sum_min_ma*(sum_min_ma le sum) + sum*(sum_min_ma gt sum)
  let sum_max_ma = sum_max_ma*(sum_max_ma ge sum) + sum*(sum_max_ma lt sum)
  let out_low_min_v = out_low_min_v*(out_low_min_v le out_low) + out_low*(out_low_min_v gt out_low)
  let tail_vds_min_v = tail_vds_min_v*(tail_vds_min_v le tail_vds) + tail_vds*(tail_vds_min_v gt tail_vds)
  let pair_margin_min_v = pair_margin_min_v*(pair_margin_min_v le pair_margin) + pair_margin*(pair_margin_min_v gt pair_margin)
  let ibias_v = ibias_v*(ibias_v ge v(ibias)) + v(ibias)*(ibias_v lt v(ibias))
  if case eq 0
    let main_high_v = v(mainp)
    let main_low_v = v(mainn)
  end
  let case = case + 1
end
print sum_min_ma sum_max_ma out_low_min_v tail_vds_min_v pair_margin_min_v ibias_v supply_v
print main_high_v main_low_v

* output resistance at 1 MHz and capacitance at 8 GHz, both sides, post 0 and 63
alter vpre_code dc = 0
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
    echo "rout_post_{$code}_{$side}_ohm = $rout_ohm"
    echo "c_driver_post_{$code}_{$side}_ff = $&c_driver"
    set rout_$side = $rout_ohm
  end

  * main data 1 and tap data 0 put every tail that is on into txn
  let stack = 1/(1/$rout_n - 1/$termination)
  echo "stack_post_{$code}_ohm = $&stack"
end
alter chold_p = 1e-30
alter chold_n = 1e-30

* de-emphasis at post 63 from dc levels, post data 0 then 1
alter vpost_code dc = 63
alter vpost_data dc = 0
op
let transition = v(txp) - v(txn)
set transition = $&transition
alter vpost_data dc = $supply
op
let transition_v = $transition
let steady_v = v(txp) - v(txn)
let deemph_db = 20*log10(abs(transition_v/steady_v))
print transition_v steady_v deemph_db
.endc
.end
