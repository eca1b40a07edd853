* comparator core delay against overdrive on the input pair

.param tick=100n start=100n edge=1n
.param clamp_level=0.364 step=20m

* ramp levels of each overdrive, replaced by the search below
.param up1=0.365 up2=0.366 up3=0.368 up4=0.374 up5=0.384 up6=0.405 up7=0.466
.param dn1=0.363 dn2=0.362 dn3=0.360 dn4=0.354 dn5=0.344 dn6=0.323 dn7=0.262

* supplies, and the replica current of column_bias with its output resistance
Vvdda vdda 0 {vdd}
Vvddh vddh 0 {vddh}
Vvddd vddd 0 {vdd}
Iivcm vddh ivcm 0.3u
Rivcm vddh ivcm 1G

* clock, clamp released 25 ns before count 20 after 20 counts of clocking
Vclk clk_source 0 pulse(0 {vdd} {start} {edge} {edge} {tick/2-edge} {tick})
Rclk clk_source clk 1k
Vclamp clamp_source 0 pwl(0 {vdd} 2075n {vdd} {2075n+edge} 0)
Rclamp clamp_source clamp 1k

* ramp levels
* Each overdrive takes four counts from count 22 on: up to its level (a rising decision), high, down to
* its level (a falling decision), low. Every step falls in the clock-low half.
Vramp ramp_source 0 pwl(0 {clamp_level} 2080n {clamp_level} {2080n+edge} {clamp_level-step}
+ 2260n {clamp_level-step} {2260n+edge} {up1}
+ 2360n {up1} {2360n+edge} {clamp_level+step}
+ 2460n {clamp_level+step} {2460n+edge} {dn1}
+ 2560n {dn1} {2560n+edge} {clamp_level-step}
+ 2660n {clamp_level-step} {2660n+edge} {up2}
+ 2760n {up2} {2760n+edge} {clamp_level+step}
+ 2860n {clamp_level+step} {2860n+edge} {dn2}
+ 2960n {dn2} {2960n+edge} {clamp_level-step}
+ 3060n {clamp_level-step} {3060n+edge} {up3}
+ 3160n {up3} {3160n+edge} {clamp_level+step}
+ 3260n {clamp_level+step} {3260n+edge} {dn3}
+ 3360n {dn3} {3360n+edge} {clamp_level-step}
+ 3460n {clamp_level-step} {3460n+edge} {up4}
+ 3560n {up4} {3560n+edge} {clamp_level+step}
+ 3660n {clamp_level+step} {3660n+edge} {dn4}
+ 3760n {dn4} {3760n+edge} {clamp_level-step}
+ 3860n {clamp_level-step} {3860n+edge} {up5}
+ 3960n {up5} {3960n+edge} {clamp_level+step}
+ 4060n {clamp_level+step} {4060n+edge} {dn5}
+ 4160n {dn5} {4160n+edge} {clamp_level-step}
+ 4260n {clamp_level-step} {4260n+edge} {up6}
+ 4360n {up6} {4360n+edge} {clamp_level+step}
+ 4460n {clamp_level+step} {4460n+edge} {dn6}
+ 4560n {dn6} {4560n+edge} {clamp_level-step}
+ 4660n {clamp_level-step} {4660n+edge} {up7}
+ 4760n {up7} {4760n+edge} {clamp_level+step}
+ 4860n {clamp_level+step} {4860n+edge} {dn7})
Rramp ramp_source ramp 5k

* column line, follower output resistance at 2 uA and the 320-row wire
Vcol col_source 0 1.8
Rcol col_source col 55k
Cwire col 0 1p

Xcore col ramp ivcm clk clamp out vdda 0 comparator_core

* counter input as the load
XMloadn out_load out 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMloadp out_load out vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cout out 0 3f

.control
set num_threads=1
save v(vdda) v(clk) v(out) v(xcore.inp) v(xcore.inn)

* targets at the gates, in volts
let points = 7
let target = vector(7)
let target[0] = 0.5m
let target[1] = 1m
let target[2] = 2m
let target[3] = 5m
let target[4] = 10m
let target[5] = 20m
let target[6] = 50m
let up_first = vector(7) * 0
let dn_first = vector(7) * 0
let up_gate = vector(7) * 0
let dn_gate = vector(7) * 0
let up_level = 0.364 + target / 0.49
let dn_level = 0.364 - target / 0.49
* Three passes set the levels, as in the single-point delay bench: a first guess, a step at the nominal
* gain, then a secant step on the gate difference measured at each clock edge.
let pass = 1
let failed = 0

while pass le 3
  let index = 0
  while index lt points
    let number = index + 1
    let level = up_level[index]
    alterparam up$&number = $&level
    let level = dn_level[index]
    alterparam dn$&number = $&level
    let index = index + 1
  end
  reset
  tran 0.05n 4.96u 0 0.2n

  * gate difference at each measured edge
  let diff = v(xcore.inp) - v(xcore.inn)
  let index = 0
  while index lt points
    let up_time = 100n + (22 + 4 * index) * 100n
    let dn_time = up_time + 200n
    let d_up = 1e3
    let d_dn = 1e3
    meas tran d_up find diff at=$&up_time
    meas tran d_dn find diff at=$&dn_time
    if abs(d_up) gt 1
      let failed = failed + 1
    end
    if abs(d_dn) gt 1
      let failed = failed + 1
    end

    * next levels: a step at the nominal gain after the first pass, a secant step after the second
    let gain_up = 0.49
    let gain_dn = 0.49
    if pass eq 2
      let gain_up = (d_up - up_gate[index]) / (up_level[index] - up_first[index])
      let gain_dn = (d_dn - dn_gate[index]) / (dn_level[index] - dn_first[index])
      if gain_up lt 0.2
        let gain_up = 0.49
      end
      if gain_up gt 0.8
        let gain_up = 0.49
      end
      if gain_dn lt 0.2
        let gain_dn = 0.49
      end
      if gain_dn gt 0.8
        let gain_dn = 0.49
      end
    end
    let up_first[index] = up_level[index]
    let dn_first[index] = dn_level[index]
    let up_gate[index] = d_up
    let dn_gate[index] = d_dn
    if pass lt 3
      let up_level[index] = up_level[index] + (target[index] - d_up) / gain_up
      let dn_level[index] = dn_level[index] + (-target[index] - d_dn) / gain_dn
    end
    let index = index + 1
  end
  let pass = pass + 1
end

* clk 50% to out 50%
* A decision that is not reached within the clock's high half is printed as 999 ns.
let half = v(vdda)[0] / 2
let index = 0
while index lt points
  let number = index + 1
  let up_time = 100n + (22 + 4 * index) * 100n
  let dn_time = up_time + 200n
  let up_start = up_time - 1n
  let dn_start = dn_time - 1n
  let clk_up = -1
  let out_up = -1
  let clk_dn = -1
  let out_dn = -1
  meas tran clk_up when v(clk)=$&half rise=1 td=$&up_start
  meas tran out_up when v(out)=$&half rise=1 td=$&up_start
  meas tran clk_dn when v(clk)=$&half rise=1 td=$&dn_start
  meas tran out_dn when v(out)=$&half fall=1 td=$&dn_start
  let rise_ns = (out_up - clk_up) * 1e9
  let fall_ns = (out_dn - clk_dn) * 1e9
  if clk_up lt up_start
    let failed = failed + 1
  end
  if clk_dn lt dn_start
    let failed = failed + 1
  end
  if out_up lt clk_up
    let rise_ns = 999
  end
  if out_up gt up_time + 49n
    let rise_ns = 999
  end
  if out_dn lt clk_dn
    let fall_ns = 999
  end
  if out_dn gt dn_time + 49n
    let fall_ns = 999
  end
  let up_mv = up_gate[index] * 1e3
  let dn_mv = dn_gate[index] * 1e3
  echo "overdrive_up_mv_$&number = $&up_mv"
  echo "overdrive_down_mv_$&number = $&dn_mv"
  echo "delay_rise_ns_$&number = $&rise_ns"
  echo "delay_fall_ns_$&number = $&fall_ns"
  let index = index + 1
end
echo "failed_measures = $&failed"
.endc
.end
