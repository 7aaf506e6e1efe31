.subckt sequencer_logic EN CLK TRIP PWR BOOST STROBE_EN CLK_RUN READY BYPASS VDDD VSS

* the bridges sense and drive fixed levels against ground, so the deck's vddd must match VDDD and VSS must be ground
.model sequencer_adc adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p
.model sequencer_dac dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p
* ngspice lowers the case of sim_args, so the path to the vvp must be in lower case
.model sequencer_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=50p

* vectors in the module's port order
ainputs [EN CLK TRIP] [en_d clk_d trip_d] sequencer_adc
alogic [en_d clk_d trip_d] [pwr_d boost_d strobe_en_d clk_run_d ready_d bypass_d] sequencer_vvp
aoutputs [pwr_d boost_d strobe_en_d clk_run_d ready_d bypass_d] [pwr_a boost_a strobe_en_a clk_run_a ready_a bypass_a] sequencer_dac

xpwr pwr_a VSS VSS VDDD VDDD PWR sky130_fd_sc_hd__buf_2
xboost boost_a VSS VSS VDDD VDDD BOOST sky130_fd_sc_hd__buf_2
xstrobe_en strobe_en_a VSS VSS VDDD VDDD STROBE_EN sky130_fd_sc_hd__buf_2
xclk_run clk_run_a VSS VSS VDDD VDDD CLK_RUN sky130_fd_sc_hd__buf_2
xready ready_a VSS VSS VDDD VDDD READY sky130_fd_sc_hd__buf_2
xbypass bypass_a VSS VSS VDDD VDDD BYPASS sky130_fd_sc_hd__buf_2

.ends sequencer_logic
