* negres on the whole core: the core's small-signal negative conductance against the tank loss, boost off
* the core with its tails on, less the same core with IREF at zero and the bank still biased, is the pair's
* active part, and the tank loss is the core with its tails off plus the inductor and detector
.include ../circuits/vco_core.spice
.include ../circuits/tank_inductor.spice
.include ../circuits/envelope_detector.spice
.include ../circuits/lo_buffer.spice
.include periphery.inc
.param code=0 vtune=0.2 vddd=1.8 tank_noise=0

* static controls through kit buffers, PWR high, BOOST low, bypass open
vpwr_in pwr_in 0 {vddd}
xpwr pwr_in 0 0 vddd vddd pwr sky130_fd_sc_hd__buf_2
vboost_in boost_in 0 0
xboost boost_in 0 0 vddd vddd boost sky130_fd_sc_hd__buf_2
vbypass_in bypass_in 0 0
xbypass bypass_in 0 0 vddd vddd bypass sky130_fd_sc_hd__buf_2

* core side, driven at its tank ports, with the buffer on its sources
vcp cp vdd dc 0 ac 0.5
vcn cn vdd dc 0 ac 0.5 180
xv cp cn sp sn c0 c1 c2 vt iref pwr boost bypass vbn vbc vdd 0 vco_core
xb sp sn lop lon pwr vbn vdd 0 lo_buffer

* tank side, inductor and detector
vtp tp tpx dc 0 ac 0.5
vtn tn tnx dc 0 ac 0.5 180
vtpx tpx 0 {vdd}
vtnx tnx 0 {vdd}
xl tp tn vdd tank_inductor
xd tp tn det dref pwr vbn vdd 0 envelope_detector

.ac lin 301 1.6g 4.6g
.control
let worst = 1e9
foreach c 0 7
  foreach t 0.2 1.6
    alterparam code=$c
    alterparam vtune=$t
    reset
    ac lin 301 1.6g 4.6g
    let yon = -i(vcp)/0.5
    let ytank = -i(vtp)/0.5
    let ysum_im = imag(yon + ytank)
    let gon = real(yon)
    let gtank = real(ytank)
    meas ac fres when ysum_im=0 cross=1
    meas ac g_on find gon at=fres
    meas ac g_tank find gtank at=fres
    set f0 = "$&fres"
    set g_on_value = "$&g_on"
    set g_tank_value = "$&g_tank"
    * the reference source and its 1 Mohm taken off, so the tails carry nothing and the bank stays biased
    alter iset dc = 0
    alter rrs = 1e15
    ac lin 301 1.6g 4.6g
    let goff = real(-i(vcp)/0.5)
    meas ac g_off find goff at=$f0
    alter iset dc = 10u
    alter rrs = 1meg
    let g_active = $g_on_value - g_off
    let g_loss = g_off + $g_tank_value
    let ratio = 0 - g_active/g_loss
    echo "code $c vtune $t: fres $f0"
    print g_active g_loss ratio
    if ratio < worst
      let worst = ratio
    end
  end
end
echo "ratio = $&worst"
.endc
.end
