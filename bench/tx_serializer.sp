tx_serializer: PRBS7 words through the 8:1 tree into the splitter
.option klu

.param tlaunch=1n
.param tedge=30p

* SUPPLIES
vdd vdd 0 {vdd}
vddck vddck 0 {vdd}
vdds vdds 0 {vdd}
vpad pad 0 0.35

* CLOCK PHASES
* ck1g rises at 1 ns (mid-edge), ck500 edges on ck1g falling edges, ck250 edges on ck500 falling edges
vck1g source1g 0 pulse(0 {vdd} {1n-tedge/2} {tedge} {tedge} {500p-tedge} 1n)
vck1gb source1gb 0 pulse({vdd} 0 {1n-tedge/2} {tedge} {tedge} {500p-tedge} 1n)
vck500 source500 0 pulse(0 {vdd} {1.5n-tedge/2} {tedge} {tedge} {1n-tedge} 2n)
vck500b source500b 0 pulse({vdd} 0 {1.5n-tedge/2} {tedge} {tedge} {1n-tedge} 2n)
vck250 source250 0 pulse(0 {vdd} {2.5n-tedge/2} {tedge} {tedge} {2n-tedge} 4n)
vck250b source250b 0 pulse({vdd} 0 {2.5n-tedge/2} {tedge} {tedge} {2n-tedge} 4n)
rck1g source1g ck1g 50
rck1gb source1gb ck1gb 50
rck500 source500 ck500 50
rck500b source500b ck500b 50
rck250 source250 ck250 50
rck250b source250b ck250b 50

* DATA WORDS
* 17 words of PRBS7 with bit 8k+j on d[j]. Word k changes tlaunch after the ck250
* falling edge at 4k+0.5 ns, and word 0 only fills the tree.
vd0 dsource0 0 pwl(0 0 12.485n 0 12.515n {vdd} 16.485n {vdd} 16.515n 0 20.485n 0 20.515n {vdd}
+ 24.485n {vdd} 24.515n 0 36.485n 0 36.515n {vdd} 52.485n {vdd} 52.515n 0 60.485n 0 60.515n {vdd}
+ 64.485n {vdd} 64.515n 0) td={tlaunch}
rd0 dsource0 d[0] 50
vd1 dsource1 0 pwl(0 0 12.485n 0 12.515n {vdd} 16.485n {vdd} 16.515n 0 20.485n 0 20.515n {vdd}
+ 28.485n {vdd} 28.515n 0 36.485n 0 36.515n {vdd} 48.485n {vdd} 48.515n 0 52.485n 0 52.515n {vdd}
+ 56.485n {vdd} 56.515n 0 60.485n 0 60.515n {vdd} 64.485n {vdd} 64.515n 0) td={tlaunch}
rd1 dsource1 d[1] 50
vd2 dsource2 0 pwl(0 0 8.485n 0 8.515n {vdd} 28.485n {vdd} 28.515n 0 32.485n 0 32.515n {vdd}
+ 36.485n {vdd} 36.515n 0 52.485n 0 52.515n {vdd} 64.485n {vdd} 64.515n 0) td={tlaunch}
rd2 dsource2 d[2] 50
vd3 dsource3 0 pwl(0 0 12.485n 0 12.515n {vdd} 16.485n {vdd} 16.515n 0 24.485n 0 24.515n {vdd}
+ 28.485n {vdd} 28.515n 0 36.485n 0 36.515n {vdd} 44.485n {vdd} 44.515n 0 48.485n 0 48.515n {vdd}
+ 56.485n {vdd} 56.515n 0 60.485n 0 60.515n {vdd} 64.485n {vdd} 64.515n 0) td={tlaunch}
rd3 dsource3 d[3] 50
vd4 dsource4 0 pwl(0 0 4.485n 0 4.515n {vdd} 12.485n {vdd} 12.515n 0 16.485n 0 16.515n {vdd}
+ 32.485n {vdd} 32.515n 0 36.485n 0 36.515n {vdd} 44.485n {vdd} 44.515n 0 56.485n 0 56.515n {vdd}
+ 64.485n {vdd} 64.515n 0) td={tlaunch}
rd4 dsource4 d[4] 50
vd5 dsource5 0 pwl(0 0 4.485n 0 4.515n {vdd} 8.485n {vdd} 8.515n 0 16.485n 0 16.515n {vdd}
+ 20.485n {vdd} 20.515n 0 24.485n 0 24.515n {vdd} 36.485n {vdd} 36.515n 0 40.485n 0 40.515n {vdd}
+ 52.485n {vdd} 52.515n 0 60.485n 0 60.515n {vdd}) td={tlaunch}
rd5 dsource5 d[5] 50
vd6 dsource6 0 pwl(0 {vdd} 4.485n {vdd} 4.515n 0 12.485n 0 12.515n {vdd} 16.485n {vdd} 16.515n 0
+ 20.485n 0 20.515n {vdd} 24.485n {vdd} 24.515n 0 28.485n 0 28.515n {vdd} 32.485n {vdd} 32.515n 0
+ 36.485n 0 36.515n {vdd} 64.485n {vdd} 64.515n 0) td={tlaunch}
rd6 dsource6 d[6] 50
vd7 dsource7 0 pwl(0 0 24.485n 0 24.515n {vdd} 28.485n {vdd} 28.515n 0 48.485n 0 48.515n {vdd}
+ 56.485n {vdd} 56.515n 0) td={tlaunch}
rd7 dsource7 d[7] 50

* SERIALIZER
xser d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] ck1g ck1gb ck500 ck500b ck250 ck250b q vdd vddck 0 tx_serializer
cwire_serial q 0 10f

* SPLITTER AND BRIDGE GATES
* Two 11 um NMOS switch gates (about 25 fF) stand in for tx_bridge on each output.
xsplit q 0 inp inn vdds 0 tx_splitter
xm2 pad inp pad 0 sky130_fd_pr__nfet_01v8 L=0.15 W=11 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 nrd=0.026 nrs=0.026 sa=0 sb=0 sd=0 m=1
xm7 pad inp pad 0 sky130_fd_pr__nfet_01v8 L=0.15 W=11 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 nrd=0.026 nrs=0.026 sa=0 sb=0 sd=0 m=1
xm3 pad inn pad 0 sky130_fd_pr__nfet_01v8 L=0.15 W=11 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 nrd=0.026 nrs=0.026 sa=0 sb=0 sd=0 m=1
xm6 pad inn pad 0 sky130_fd_pr__nfet_01v8 L=0.15 W=11 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 nrd=0.026 nrs=0.026 sa=0 sb=0 sd=0 m=1
cwire_inp inp 0 8f
cwire_inn inn 0 8f

.tran 10p 75n

.control
set num_threads=1
run
linearize vdd ck1g q vdd#branch vddck#branch
let supply = vdd[0]
let half = supply / 2
let step = time[1] - time[0]
compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0
let first = 8
let last = 135

* CLOCK TO Q
* Bit i is selected by the ck1g edge at 4 + i/2 ns: rising for even i, falling for odd i.
* Crossings are found on the 10 ps grid and interpolated.
let sumeven = 0
let counteven = 0
let sumodd = 0
let countodd = 0
let delaymin = 1
let delaymax = 0
let i = first
while i le last
  if sent[i] ne sent[i - 1]
    let n = floor((4n + 0.5n * i - 100p) / step)
    let stop = n + 20
    let tclock = -1
    while n lt stop
      if (ck1g[n] - half) * (ck1g[n + 1] - half) le 0
        let tclock = time[n] + step * (half - ck1g[n]) / (ck1g[n + 1] - ck1g[n])
        break
      end
      let n = n + 1
    end
    let stop = n + 50
    let tq = -1
    while n lt stop
      if (q[n] - half) * (q[n + 1] - half) le 0
        let tq = time[n] + step * (half - q[n]) / (q[n + 1] - q[n])
        break
      end
      let n = n + 1
    end
    if tclock lt 0 or tq lt 0
      echo "ERROR: no ck1g or q crossing for bit $&i"
    else
      let delay = tq - tclock
      if i % 2 eq 0
        let sumeven = sumeven + delay
        let counteven = counteven + 1
      else
        let sumodd = sumodd + delay
        let countodd = countodd + 1
      end
      if delay lt delaymin
        let delaymin = delay
      end
      if delay gt delaymax
        let delaymax = delay
      end
    end
  end
  let i = i + 1
end
let clockeven = sumeven / counteven
let clockodd = sumodd / countodd
let clocktoq = (sumeven + sumodd) / (counteven + countodd)

* BIT CHECK
* q is sampled half a UI after the mean clock-to-q point of each bit.
let errors = 0
let i = first
while i le last
  let n = floor((4n + 0.5n * i + clocktoq + 250p) / step + 0.5)
  if (q[n] gt half) ne sent[i]
    let errors = errors + 1
    echo "bit $&i wrong"
  end
  let i = i + 1
end
let compared = last - first + 1

* POWER
* 16 whole words after the first
let n1 = floor(5n / step + 0.5)
let n2 = floor(69n / step + 0.5)
let treepower = -mean(vdd#branch[n1, n2]) * supply * 1e6
let bufferpower = -mean(vddck#branch[n1, n2]) * supply * 1e6

echo "serializer_errors = $&errors"
echo "serializer_bits = $&compared"
let value = clocktoq * 1e12
echo "clk_to_q_ps = $&value"
let value = clockeven * 1e12
echo "clk_to_q_even_ps = $&value"
let value = clockodd * 1e12
echo "clk_to_q_odd_ps = $&value"
let value = delaymin * 1e12
echo "clk_to_q_min_ps = $&value"
let value = delaymax * 1e12
echo "clk_to_q_max_ps = $&value"
echo "serializer_power_uw = $&treepower"
echo "clkbuf_power_uw = $&bufferpower"
.endc
.end
