* control rail at the rail; each comparator's input from a 10 kOhm source
vsupply vctl 0 {rail}
erange strap 0 vctl 0 {range_gain}
rrange strap range 100k
xbias vctl nbias pbias 0 klara_bias

* high side, with the power gate high so that the turn-off leg rests
vin_high source_high 0 dc {rail} ac 1
rsource_high source_high in_high 10k
xhscomp in_high vctl range nbias 0 on_n vctl klara_hscomp

* low side
vin_low source_low 0 dc 0 ac 1
rsource_low source_low in_low 10k
xlscomp in_low vctl pbias 0 on_ls klara_lscomp

* The body of the poly resistor is a behavioural resistor, which ngspice gives no noise.
* This stand-in injects its thermal noise: a resistor of the body's value, open at DC,
* whose noise voltage drives a current of 1/R across the resistor's terminals.
rstandin standin 0 1meg
gstandin vctl xbias.degenerated standin 0 1u

.options sparse

.control
set num_threads=1
set sqrnoise
op
let body = (v(xbias.xresistor.x0.t1) - v(xbias.xresistor.x0.t2)) / @r.xbias.xresistor.x0.rend1[i]
let conductance = 1 / body
alter rstandin $&body
alter @gstandin[gain] = $&conductance
echo "body_ohm = $&body"

* static points: the DC input at which each gain stage sits at half the rail, by bisection
* on operating points (each stage's output is high below its point); variables, not
* vectors, carry the bounds, since each op starts a plot of its own
set low_bound = $&high_from
set high_bound = $&high_to
repeat 16
  let middle = ($low_bound + $high_bound) / 2
  set middle = $&middle
  alter vin_high dc = $middle
  op
  if v(on_n) > $&half
    set low_bound = $middle
  else
    set high_bound = $middle
  end
end
set point_high = $middle
set low_bound = -0.1
set high_bound = 0.1
repeat 16
  let middle = ($low_bound + $high_bound) / 2
  set middle = $&middle
  alter vin_low dc = $middle
  op
  if v(on_ls) > $&half
    set low_bound = $middle
  else
    set high_bound = $middle
  end
end
set point_low = $middle
echo "point_high = $point_high"
echo "point_low = $point_low"
alter vin_high dc = $point_high
alter vin_low dc = $point_low
op
echo "sense_high = $&v(xhscomp.sense)"
echo "sense_low = $&v(xlscomp.sense)"

* The fully-on switches of the high side (its range legs at range H, and the turn-off
* leg's inverter) get negative thermal noise from the kit; their spectra are written out
* so that the fit takes them out of the total.
set wr_singlescale
set wr_vecnames
* The contributions go to files: on the listing, the next analysis's notes could land
* inside a printed line.
noise v(xhscomp.sense) vin_high dec 20 0.1 100meg 1
echo "== high" > noise_high.txt
print all >> noise_high.txt
setplot previous
wrdata noise_high.data onoise_spectrum inoise_spectrum onoise.m.xhscomp.xrange_sense.msky130_fd_pr__nfet_g5v0d10v5 onoise.m.xhscomp.xrange_replica.msky130_fd_pr__nfet_g5v0d10v5 onoise.m.xhscomp.xon_low_n.msky130_fd_pr__nfet_g5v0d10v5
noise v(xlscomp.sense) vin_low dec 20 0.1 100meg 1
echo "== low" > noise_low.txt
print all >> noise_low.txt
setplot previous
wrdata noise_low.data onoise_spectrum inoise_spectrum onoise.m.xhscomp.xrange_sense.msky130_fd_pr__nfet_g5v0d10v5 onoise.m.xhscomp.xrange_replica.msky130_fd_pr__nfet_g5v0d10v5 onoise.m.xhscomp.xon_low_n.msky130_fd_pr__nfet_g5v0d10v5
.endc
