tx_splitter: delay match, crossing and idle at 2 Gb/s PRBS7
.option klu

.param tedge=30p

* SUPPLIES
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vpad pad 0 0.35

* DATA AND IDLE
* 127 bits of PRBS7 from 1 ns, then 1010 with idle asserted from 66 to 70 ns
vdata source 0 pwl(0 0 3.985n 0 4.015n {vdd} 4.485n {vdd} 4.515n 0 6.985n 0 7.015n {vdd}
+ 7.985n {vdd} 8.015n 0 9.985n 0 10.015n {vdd} 10.485n {vdd} 10.515n 0 10.985n 0 11.015n {vdd}
+ 11.485n {vdd} 11.515n 0 12.985n 0 13.015n {vdd} 14.985n {vdd} 15.015n 0 15.985n 0 16.015n {vdd}
+ 16.485n {vdd} 16.515n 0 17.985n 0 18.015n {vdd} 18.485n {vdd} 18.515n 0 18.985n 0 19.015n {vdd}
+ 19.985n {vdd} 20.015n 0 20.985n 0 21.015n {vdd} 22.485n {vdd} 22.515n 0 22.985n 0 23.015n {vdd}
+ 23.485n {vdd} 23.515n 0 23.985n 0 24.015n {vdd} 24.485n {vdd} 24.515n 0 25.485n 0 25.515n {vdd}
+ 27.985n {vdd} 28.015n 0 28.485n 0 28.515n {vdd} 28.985n {vdd} 29.015n 0 30.985n 0 31.015n {vdd}
+ 32.485n {vdd} 32.515n 0 33.985n 0 34.015n {vdd} 34.485n {vdd} 34.515n 0 35.485n 0 35.515n {vdd}
+ 35.985n {vdd} 36.015n 0 36.985n 0 37.015n {vdd} 37.985n {vdd} 38.015n 0 38.485n 0 38.515n {vdd}
+ 39.485n {vdd} 39.515n 0 39.985n 0 40.015n {vdd} 40.485n {vdd} 40.515n 0 40.985n 0 41.015n {vdd}
+ 41.985n {vdd} 42.015n 0 42.485n 0 42.515n {vdd} 44.485n {vdd} 44.515n 0 44.985n 0 45.015n {vdd}
+ 45.985n {vdd} 46.015n 0 47.485n 0 47.515n {vdd} 48.485n {vdd} 48.515n 0 48.985n 0 49.015n {vdd}
+ 49.485n {vdd} 49.515n 0 50.485n 0 50.515n {vdd} 50.985n {vdd} 51.015n 0 51.485n 0 51.515n {vdd}
+ 52.985n {vdd} 53.015n 0 53.485n 0 53.515n {vdd} 54.985n {vdd} 55.015n 0 55.985n 0 56.015n {vdd}
+ 56.985n {vdd} 57.015n 0 57.985n 0 58.015n {vdd} 58.485n {vdd} 58.515n 0 58.985n 0 59.015n {vdd}
+ 59.485n {vdd} 59.515n 0 59.985n 0 60.015n {vdd} 60.485n {vdd} 60.515n 0 60.985n 0 61.015n {vdd}
+ 64.985n {vdd} 65.015n 0 65.485n 0 65.515n {vdd} 65.985n {vdd} 66.015n 0 66.485n 0 66.515n {vdd}
+ 66.985n {vdd} 67.015n 0 67.485n 0 67.515n {vdd} 67.985n {vdd} 68.015n 0 68.485n 0 68.515n {vdd}
+ 68.985n {vdd} 69.015n 0 69.485n 0 69.515n {vdd} 69.985n {vdd} 70.015n 0 70.485n 0 70.515n {vdd}
+ 70.985n {vdd} 71.015n 0 71.485n 0 71.515n {vdd} 71.985n {vdd} 72.015n 0 72.485n 0 72.515n {vdd}
+ 72.985n {vdd} 73.015n 0)
rdata source data 50
vidle idlesource 0 pulse(0 {vdd} {66n-tedge/2} {tedge} {tedge} {4n-tedge} 1)
ridle idlesource idle 50

* DRIVER
* A tx_mux2 held transparent on d0 gives the splitter the output stage that drives it in the lane.
xdriver data 0 vdd 0 d vdd 0 tx_mux2
cwire_d d 0 10f

* SPLITTER
xsplit d idle outp outn vdds 0 tx_splitter

* BRIDGE SWITCH GATES
* Two 11 um NMOS switch gates (about 25 fF) stand in for tx_bridge on each output.
xm2 pad outp pad 0 sky130_fd_pr__nfet_01v8 L=0.15 W=11 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 nrd=0.026 nrs=0.026 sa=0 sb=0 sd=0 m=1
xm7 pad outp pad 0 sky130_fd_pr__nfet_01v8 L=0.15 W=11 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 nrd=0.026 nrs=0.026 sa=0 sb=0 sd=0 m=1
xm3 pad outn pad 0 sky130_fd_pr__nfet_01v8 L=0.15 W=11 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 nrd=0.026 nrs=0.026 sa=0 sb=0 sd=0 m=1
xm6 pad outn pad 0 sky130_fd_pr__nfet_01v8 L=0.15 W=11 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 nrd=0.026 nrs=0.026 sa=0 sb=0 sd=0 m=1
cwire_outp outp 0 8f
cwire_outn outn 0 8f

.tran 5p 73n

.control
set num_threads=1
run
linearize vdd d outp outn vdds#branch
let supply = vdd[0]
let half = supply / 2
let step = time[1] - time[0]

* DELAYS AND CROSSING
* Every d edge in the PRBS is followed to both outputs and to their crossing.
let n = floor(2n / step)
let nend = floor(64.5n / step)
let sumpr = 0
let sumpf = 0
let sumnr = 0
let sumnf = 0
let sumxr = 0
let sumxf = 0
let sumlevel = 0
let rises = 0
let falls = 0
let worst = 0
while n lt nend
  if (d[n] - half) * (d[n + 1] - half) le 0
    let td = time[n] + step * (half - d[n]) / (d[n + 1] - d[n])
    let rising = d[n + 1] gt d[n]
    let tp = -1
    let tn = -1
    let tx = -1
    let m = n
    let stop = n + 80
    while m lt stop
      if tp lt 0 and (outp[m] - half) * (outp[m + 1] - half) le 0
        let tp = time[m] + step * (half - outp[m]) / (outp[m + 1] - outp[m])
      end
      if tn lt 0 and (outn[m] - half) * (outn[m + 1] - half) le 0
        let tn = time[m] + step * (half - outn[m]) / (outn[m + 1] - outn[m])
      end
      let a = outp[m] - outn[m]
      let b = outp[m + 1] - outn[m + 1]
      if tx lt 0 and a * b le 0 and a ne b
        let f = a / (a - b)
        let tx = time[m] + step * f
        let level = outp[m] + f * (outp[m + 1] - outp[m])
      end
      let m = m + 1
    end
    if tp lt 0 or tn lt 0 or tx lt 0
      echo "ERROR: output edge missing after d edge at $&td"
    else
      if rising
        let sumpr = sumpr + tp - td
        let sumnf = sumnf + tn - td
        let sumxr = sumxr + tx - td
        let rises = rises + 1
      else
        let sumpf = sumpf + tp - td
        let sumnr = sumnr + tn - td
        let sumxf = sumxf + tx - td
        let falls = falls + 1
      end
      let sumlevel = sumlevel + level
    end
    let n = n + 2
  end
  let n = n + 1
end
let prise = sumpr / rises * 1e12
let pfall = sumpf / falls * 1e12
let nrise = sumnr / rises * 1e12
let nfall = sumnf / falls * 1e12
let xrise = sumxr / rises * 1e12
let xfall = sumxf / falls * 1e12
let risemismatch = prise - nrise
let delaymismatch = (prise + pfall - nrise - nfall) / 2
let fallmismatch = pfall - nfall
let crossskew = xrise - xfall
let crossing = sumlevel / (rises + falls)
let crossingpct = 100 * crossing / supply

* IDLE
* Both outputs must sit at the rail while idle is high, and follow d again after it.
let n1 = floor(66.5n / step)
let n2 = floor(70n / step)
let idlep = vecmin(outp[n1, n2])
let idlen = vecmin(outn[n1, n2])
let n3 = floor(71.5n / step)
let n4 = floor(72n / step)
let m3 = floor(71.3n / step)
let m4 = floor(71.8n / step)
let released = (outp[n3] - outn[n3]) * (d[m3] - half) gt 0 and (outp[n4] - outn[n4]) * (d[m4] - half) gt 0

* POWER
let n1 = floor(1n / step)
let n2 = floor(64.5n / step)
let power = -mean(vdds#branch[n1, n2]) * supply * 1e6

echo "edges_rising = $&rises"
echo "edges_falling = $&falls"
echo "delay_outp_rise_ps = $&prise"
echo "delay_outp_fall_ps = $&pfall"
echo "delay_outn_rise_ps = $&nrise"
echo "delay_outn_fall_ps = $&nfall"
echo "delay_mismatch_ps = $&delaymismatch"
echo "rise_mismatch_ps = $&risemismatch"
echo "fall_mismatch_ps = $&fallmismatch"
echo "crossing_skew_ps = $&crossskew"
echo "crossing_v = $&crossing"
echo "crossing_pct = $&crossingpct"
echo "idle_outp_min_v = $&idlep"
echo "idle_outn_min_v = $&idlen"
echo "idle_released = $&released"
echo "splitter_power_uw = $&power"
.endc
.end
