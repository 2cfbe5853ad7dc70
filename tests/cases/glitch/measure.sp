* glitch measures on nodes of known waveform, 1.8 V

vp vpwr 0 1.8
vn nb 0 pwl(0 0 1.25n 0 1.35n 1.8)
vf flat 0 0

* undriven 10 fF node with 3 fF to the neighbour, at either rail
cl float_low 0 10f
ccl float_low nb 3f
ch float_high 0 10f
cch float_high nb 3f
.ic v(float_low)=0 v(float_high)=1.8

* 0.3 V pulses on rail-held nodes, toward the wrong rail and toward the right one
vlu low_up 0 pwl(0 0 2n 0 2.1n 0.3 2.4n 0.3 2.5n 0)
vld low_down 0 pwl(0 0 2n 0 2.1n -0.3 2.4n -0.3 2.5n 0)
vhd high_down 0 pwl(0 1.8 2n 1.8 2.1n 1.5 2.4n 1.5 2.5n 1.8)
vhu high_up 0 pwl(0 1.8 2n 1.8 2.1n 2.1 2.4n 2.1 2.5n 1.8)

* a node that never leaves its rail
vs still 0 0

.control
let vsup = 1.8
let half = vsup / 2
let quiet = 0.3n
let stop = 5n
tran 10p 5n 0 10p
set nb = nb
foreach out float_low float_high low_up low_down high_down high_up still
  .include glitch.meas
  echo "node $out found $&found excursion $&excursion held $&held"
end
set nb = flat
set out = still
.include glitch.meas
echo "node unswitched found $&found"
.endc

.end
