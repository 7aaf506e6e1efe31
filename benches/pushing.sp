* supply pushing, code 4 at both ends and the middle of VTUNE, VDD 20 mV either side of the corner's with VDDD held
.include ../circuits/vco_core.spice
.include vco_bench.inc

.param code=4 vtune=0.9 vddd=1.8 tank_noise=0 pwr_start=1 boost=0 bypass=0

* a 0.1 pC kick across the tank starts the carrier, as in the tuning bench
ikick tn tp pulse(0 10m 1.0025n 10p 10p 10p 1)

.options klu
.tran 5p 32n 0 5p
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
let nominal = @vsup[dc]
let low = nominal - 0.02
let high = nominal + 0.02
echo "vdd_low = $&low"
echo "vdd_high = $&high"
let run = 0
foreach t 0.2 0.9 1.6
  foreach side low high
    alterparam vtune=$t
    reset
    if $side eq low
      alter vsup dc = $&low
    else
      alter vsup dc = $&high
    end
    save v(tp) v(tn) v(vdd) v(xv.xbank.vgate)
    tran 5p 32n 0 5p
    wrdata pushing_{$t}_{$side}.txt v(tp) v(tn) v(vdd) v(xv.xbank.vgate)
    let run = run + 1
  end
end
print run
.endc
.end
