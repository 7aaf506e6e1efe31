differential port of two 383.5 ohm poly stand-ins and a 767 kohm varactor stand-in across it
.temp 85
.options sparse
vsupply vdd 0 1.8
xbank tp tn vdd bank
cport tp tn 1p
vtank_p tp vdd dc 0 ac 0.5
vtank_n tn vdd dc 0 ac 0.5 180
htank_p out_tp 0 vtank_p 1
htank_n out_tn 0 vtank_n 1
etank_a out_tank tank_b out_tp 0 0.5
etank_b tank_b 0 out_tn 0 -0.5

.subckt bank a b top
xr_p a top unit
xr_n b top unit
@VARACTOR@ a b var
.ends bank
.subckt var a b
r1 a b 767k
.ends var
.subckt unit a b
r1 a b 383.5 @NOISY@
.ends unit

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
ac lin 1 2.44e9 2.44e9
let admittance = (i(vtank_n) - i(vtank_p)) / 2
let conductance = real(admittance)
let susceptance = imag(admittance)
wrdata tank_admittance.txt conductance susceptance
noise v(out_tank) vtank_p lin 2 1e6 2.44e9 1
setplot noise1
wrdata noise_tank.txt all
.endc
.end
