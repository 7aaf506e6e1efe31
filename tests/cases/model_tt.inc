* typical values, to be replaced by the extraction bench's output at tt
.model amecolpitts_tt amecolpitts_vco
+ l_tank=5e-9 r_tank=7.67 c_core=1.05e-12 c_load=0.05e-12 c_amp=0 h_harm=0
+ dc_code1=-44.5e-15 dc_code2=-89e-15 dc_code3=-133.5e-15 dc_code4=-178e-15
+ dc_code5=-222.5e-15 dc_code6=-267e-15 dc_code7=-311.5e-15
+ dc_var1=0 dc_var2=-20e-15 dc_var3=-40e-15 dc_var4=-60e-15
+ dc_var5=-80e-15 dc_var6=-100e-15 dc_var7=-120e-15 dc_var8=-140e-15
+ a_ss=1.1 a_boost=1.6 sigma_on=1.5e9 sigma_boost=3e9 sigma_off=-0.4e9
+ v_cm=1.8 v_logic=0.9
