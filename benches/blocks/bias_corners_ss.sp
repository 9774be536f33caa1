bias with the driver as its load, ss
.include ../../build/kit/ss.spice
.include ../../spice/bias.sp
.include ../../spice/ffe_driver.sp

Vdd vdd 0 {vdd}
Vdriver vdd_driver 0 {vdd}

* bench bias current with its source resistance
Ibias vdd ibias 100u
Rbias vdd ibias 200k
Ven en 0 {vdd}
Xbias ibias en vbn vdd 0 bias

* mux levels taken as at tt: main data 1, taps 0
Vmainp mainp 0 0.64
Vmainn mainn 0 0.30
Vprep prep 0 0.30
Vpren pren 0 0.64
Vpostp postp 0 0.30
Vpostn postn 0 0.64

* post code decoded from a swept source, pre code 0
Vpost_code post_code 0 0
Bpost0 post0 0 v = {vdd}*(floor(v(post_code)/1+0.01) - 2*floor(v(post_code)/2+0.01))
Bpost1 post1 0 v = {vdd}*(floor(v(post_code)/2+0.01) - 2*floor(v(post_code)/4+0.01))
Bpost2 post2 0 v = {vdd}*(floor(v(post_code)/4+0.01) - 2*floor(v(post_code)/8+0.01))
Bpost3 post3 0 v = {vdd}*(floor(v(post_code)/8+0.01) - 2*floor(v(post_code)/16+0.01))
Bpost4 post4 0 v = {vdd}*(floor(v(post_code)/16+0.01) - 2*floor(v(post_code)/32+0.01))
Bpost5 post5 0 v = {vdd}*(floor(v(post_code)/32+0.01) - 2*floor(v(post_code)/64+0.01))
Vpre0 pre0 0 0
Vpre1 pre1 0 0
Vpre2 pre2 0 0
Vpre3 pre3 0 0

Xdriver mainp mainn prep pren postp postn pre0 pre1 pre2 pre3
+ post0 post1 post2 post3 post4 post5 vbn txp txn vdd_driver 0 ffe_driver
Rfar txp txn 100

.control
set noaskquit
dc vpost_code 0 63 1
let sum_ma = -i(vdriver)*1000
let sum_min = vecmin(sum_ma)
let sum_max = vecmax(sum_ma)
let error_pct = 100*(vecmax(abs(sum_ma - 8)))/8
let vbn_max = vecmax(v(vbn))
let ibias_max = vecmax(v(ibias))
echo "corner ss sum_min_ma $&sum_min sum_max_ma $&sum_max worst_error_pct $&error_pct vbn_v $&vbn_max ibias_v $&ibias_max"

* disabled
alter ven dc = 0
op
let off_ua = -i(vdriver)*1e6
echo "disabled vbn_v $&v(vbn) driver_ua $&off_ua"
.endc
.end
