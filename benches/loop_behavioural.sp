* KAHTI behavioural loop settling

* loop values
.param fref = 200e6
.param ndiv = 32
.param fvco = {ndiv*fref}
.param kvco = 450e6
.param vmid = 0.6
.param voffset = 20m
.param f0 = {fvco - kvco*voffset}
.param icp = 200u
.param rfilt = 9.4k
.param cfilt1 = 18.9p
.param cfilt2 = 1.0p

* start state and run length
.param vpreset = {vmid}
.param tlag = 0.5n
.param tedge = 1n
.param tstop = 0.7u

* The bridges see an edge only at a time point, so the 2 ps step bounds the timing error of
* every edge at the detector.
.param tmax = 2p

* reference, 50 ps edges, mid-level crossing at tedge + k/fref
vref ref 0 pulse(0 1.2 {tedge-25p} 50p 50p {0.5/fref-50p} {1/fref})

* Each brace below sits in its own parentheses because ngspice pastes a brace into a B
* expression without them, which turned time - {a + b} into time - a + b.

* oscillator excess phase as fb time lead in ps
* Integrate only the deviation from 6.4 GHz, so the state stays a few hundred ps and keeps its
* precision over the run. The carrier's own phase comes from time.
bvco 0 lead i = ({1e12/fvco})*(({f0 - fvco}) + ({kvco})*(v(vtune) - ({vmid})))
clead lead 0 1 ic=0

* divide by 32 as phase / 32, fb lagging ref by tlag at start
bfb fb 0 v = 0.6 + 0.6*tanh(sin(({2*pi*fref})*(time + 1e-12*v(lead) - ({tedge + tlag})))/0.03)

* phase-frequency detector, 100 ps reset overlap
aref_in [ref fb] [dref dfb] slicer
aup_ff one dref NULL reset up NULL dff
adn_ff one dfb NULL reset dn NULL dff
areset [up dn] reset reset_chain
aone one pullup
.model slicer adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p
+ ic=0 data_load=0 clk_load=0 set_load=0 reset_load=0)
.model reset_chain d_and(rise_delay=80p fall_delay=10p input_load=0)
.model pullup d_pullup(load=0)

* charge pump
apump [up dn] [upa dna] pump_switch
.model pump_switch dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=0 t_rise=20p t_fall=20p)
bpump 0 vtune i = ({icp})*(v(upa) - v(dna))

* loop filter
rfilt vtune zero {rfilt}
cfilt1 zero 0 {cfilt1} ic={vpreset}
cfilt2 vtune 0 {cfilt2} ic={vpreset}

.csparam vpreset = {vpreset}
.csparam fref = {fref}
.csparam tstop = {tstop}
.csparam tedge = {tedge}

.option method=trap
.tran {tmax} {tstop} 0 {tmax} uic

.control
set num_threads=1
run
rusage trantime tranpoints

* sample the detector at every reference edge
let period = 1/fref
let edges = floor((tstop - tedge - period/4)*fref) + 1
let error = vector(edges)
let stamp = vector(edges)
let k = 0
while k < edges
  let tref = -1
  let tfb = -1
  meas tran tref when v(ref)=0.6 rise=$&k+1
  if tref < 0
    echo "error: reference edge missing"
    quit 1
  end
  let start = tref - period/2
  meas tran tfb when v(fb)=0.6 rise=1 td=$&start
  if tfb < 0
    echo "error: feedback edge missing"
    quit 1
  end
  let error[k] = (tfb - tref)*1e12
  let stamp[k] = tref
  let k = k + 1
end

* settle and final error
let worst = 0
let settle = 0
let settle_fine = 0
let k = 0
while k < edges
  if abs(error[k]) > 50
    let settle = stamp[k] + period
  end
  if abs(error[k]) > 5
    let settle_fine = stamp[k] + period
  end
  if k >= edges - 20
    if abs(error[k]) > worst
      let worst = abs(error[k])
    end
  end
  let k = k + 1
end

* tuning voltage
let vmax = -1
let vmin = -1
let vend = -1
let vpeak = -1
meas tran vmax max v(vtune)
meas tran vmin min v(vtune)
let from = tstop - period
meas tran vend avg v(vtune) from=$&from to=$&tstop
meas tran vpeak max v(zero)
if vmax < 0 or vmin < 0 or vend < 0 or vpeak < 0
  echo "error: tuning voltage not measured"
  quit 1
end

* first correction, half a period after the first reference edge
let probe = tedge + period/2
let vprobe = -1
meas tran vprobe find v(vtune) at=$&probe
if vprobe < 0
  echo "error: first correction not measured"
  quit 1
end
let direction = 0
if vprobe > vpreset + 1m
  let direction = 1
end
if vprobe < vpreset - 1m
  let direction = -1
end
let excursion = 1000*max(vmax - vpreset, vpreset - vmin)

let first = error[0]
let final = error[edges - 1]
let settle_ns = settle*1e9
let settle_fine_ns = settle_fine*1e9

echo
echo "first_error_ps = $&first"
echo "error_last20_max_ps = $&worst"
echo "final_error_ps = $&final"
echo "settle_50ps_ns = $&settle_ns"
echo "settle_5ps_ns = $&settle_fine_ns"
echo "vtune_end_v = $&vend"
echo "vtune_max_v = $&vmax"
echo "vtune_min_v = $&vmin"
echo "vtune_c1_peak_v = $&vpeak"
echo "vtune_excursion_mv = $&excursion"
echo "first_move = $&direction"
quit 0
.endc

.end
