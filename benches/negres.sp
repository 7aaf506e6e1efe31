* negres, small-signal negative conductance of the core against the tank loss, boost off
.param code=0 vddd=1.8 vtune=0.2
.param tank_noise=0

vsup vdd 0 {vdd}
vsupd vddd 0 {vddd}
vpwr_in pwr_in 0 {vddd}
xpwr pwr_in 0 0 vddd vddd pwr sky130_fd_sc_hd__buf_2
vboost_in boost_in 0 0
xboost boost_in 0 0 vddd vddd boost sky130_fd_sc_hd__buf_2
vbypass_in bypass_in 0 0
xbypass bypass_in 0 0 vddd vddd bypass sky130_fd_sc_hd__buf_2
vc0 c0 0 {vddd*(code-2*floor(code/2))}
vc1 c1 0 {vddd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {vddd*floor(code/4)}
vvt vt 0 {vtune}

* reference current, a pmos source on vdd with 1 Mohm and 0.5 pF
iset iref_set 0 10u
xmrd iref_set iref_set vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrs iref iref_set vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
rrs iref vdd 1meg
crs iref vdd 0.5p

* core side, the pair with its tail and the buffer on its sources, drains held at vdd
vcp cp vdd dc 0 ac 0.5
vcn cn vdd dc 0 ac 0.5 180
xcore cp cn sp sn 0 colpitts_core
xtail iref pwr boost bypass sp sn vbn vbc vdd 0 tail_mirror
xbuf sp sn lop lon pwr vbn vdd 0 lo_buffer
clop lop 0 25f
clon lon 0 25f

* tank side, inductor, bank and detector
vtp tp tpx dc 0 ac 0.5
vtn tn tnx dc 0 ac 0.5 180
vtpx tpx 0 {vdd}
vtnx tnx 0 {vdd}
xl tp tn vdd tank_inductor
xbank tp tn c0 c1 c2 vt pwr vdd 0 cap_bank
xdet tp tn det dref pwr vbn vdd 0 envelope_detector

.ac lin 241 1.6g 3.4g
.control
let worst = 1e9
foreach c 0 7
  foreach t 0.2 1.6
    alterparam code=$c
    alterparam vtune=$t
    reset
    ac lin 241 1.6g 3.4g
    let ycore = -i(vcp)/0.5
    let ytank = -i(vtp)/0.5
    let ysum_im = imag(ycore + ytank)
    let gcore = real(ycore)
    let gtank = real(ytank)
    meas ac fres when ysum_im=0 cross=1
    meas ac g_core find gcore at=fres
    meas ac g_tank find gtank at=fres
    let ratio = 0 - g_core/g_tank
    echo "code $c vtune $t"
    print fres g_core g_tank ratio
    if ratio < worst
      let worst = ratio
    end
  end
end
echo "ratio = $&worst"
.endc
.end
