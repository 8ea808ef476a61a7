Delay stage jitter estimate from .noise

* ngspice's devices are silent in transient, so the jitter of one stage is estimated as the rms
* noise on its output at the switching point, integrated over the whole band, over the output's
* slope when an edge passes.

vdd vdd 0 {vdd}
ibias vdd ibias 10u
xbias ibias vbn vbp vdd 0 delay_bias

* Stage under test between two of its own kind
vin in 0 dc 0 ac 1 pulse(0 {vdd} 1n 50p 50p 20n 40n)
xfirst in a vbn vbp vdd 0 delay_stage
xstage a out vbn vbp vdd 0 delay_stage
xload out b vbn vbp vdd 0 delay_stage

.control
set num_threads=1

* Find the input that puts the stage's output at mid-rail
dc vin 0 2 1m
let half_level = v(vdd)[0]/2
let low_level = v(vdd)[0]/10
let high_level = 9*v(vdd)[0]/10
set half = "$&half_level"
set low = "$&low_level"
set high = "$&high_level"
meas dc trip when v(out)=$half
if trip le 0
  echo "jitter: the stage's output never crossed mid-rail"
else
  * Bisect the input to the stage's own switching point
  * Two stages give a gain of up to 1e5 at ff_hot, so the sweep's interpolated trip can leave the
  * output hundreds of millivolts from mid-rail, where the stage is no longer switching.
  let bound = trip - 5m
  set input_low = "$&bound"
  let bound = trip + 5m
  set input_high = "$&bound"
  repeat 60
    let probe = ($input_low + $input_high)/2
    set probe_value = "$&probe"
    alter vin dc = $probe_value
    op
    if v(out) gt $half
      set input_high = "$probe_value"
    else
      set input_low = "$probe_value"
    end
  end
  let out_level = v(out)
  echo "jitter: output at $&out_level V at the switching point"

  * Take the output's slope and rise time on a real edge
  tran 1p 12n
  let slope_tran = deriv(v(out))
  meas tran cross when v(out)=$half rise=1
  meas tran slope find slope_tran at=$&cross
  meas tran rise_start when v(out)=$low rise=1
  meas tran rise_end when v(out)=$high rise=1

  * Integrate the output noise above the edge's own bandwidth
  * At the switching point the stages have their full DC gain, which an edge passing in a few
  * hundred picoseconds never sees, so noise below 1/(2 pi tau) of the edge is left out.
  let tau = (rise_end - rise_start)/2.2
  let band_start = 1/(2*pi*tau)
  set slope_value = "$&slope"
  noise v(out) vin dec 20 $&band_start 100g
  * The integrated noise is the current plot after the analysis
  let jitter_ps = onoise_total / $slope_value * 1e12
  print jitter_ps
end
.endc
.end
