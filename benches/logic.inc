* The logic beside the IP: boaflash_logic in d_cosim, and the bridges to the analog nodes
* Nodes: sleep rst_n clk out1..out15 in; ready cal cal_done code0..code3 trim0..trim74 out, 0 to vdd.
* The bridges hold their outputs at 0 in the operating point; the logic's reset state
* appears in the first time step of a transient.

.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p
.model logic_rtl d_cosim simulation="$ROOT/build/cosim/boaflash_cosim.so" delay=500p

alogic_in [sleep rst_n clk out15 out14 out13 out12 out11 out10 out9 out8 out7 out6 out5 out4 out3 out2 out1]
+ [dsleep drst_n dclk dcmp14 dcmp13 dcmp12 dcmp11 dcmp10 dcmp9 dcmp8 dcmp7 dcmp6 dcmp5 dcmp4 dcmp3 dcmp2 dcmp1 dcmp0] logic_in
alogic [dsleep drst_n dclk dcmp14 dcmp13 dcmp12 dcmp11 dcmp10 dcmp9 dcmp8 dcmp7 dcmp6 dcmp5 dcmp4 dcmp3 dcmp2 dcmp1 dcmp0]
+ [dready dcal dcal_done dcode3 dcode2 dcode1 dcode0 dtrim74 dtrim73 dtrim72 dtrim71 dtrim70 dtrim69
+ dtrim68 dtrim67 dtrim66 dtrim65 dtrim64 dtrim63 dtrim62 dtrim61 dtrim60 dtrim59 dtrim58 dtrim57
+ dtrim56 dtrim55 dtrim54 dtrim53 dtrim52 dtrim51 dtrim50 dtrim49 dtrim48 dtrim47 dtrim46 dtrim45
+ dtrim44 dtrim43 dtrim42 dtrim41 dtrim40 dtrim39 dtrim38 dtrim37 dtrim36 dtrim35 dtrim34 dtrim33
+ dtrim32 dtrim31 dtrim30 dtrim29 dtrim28 dtrim27 dtrim26 dtrim25 dtrim24 dtrim23 dtrim22 dtrim21
+ dtrim20 dtrim19 dtrim18 dtrim17 dtrim16 dtrim15 dtrim14 dtrim13 dtrim12 dtrim11 dtrim10 dtrim9
+ dtrim8 dtrim7 dtrim6 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0] logic_rtl
alogic_out [dready dcal dcal_done dcode3 dcode2 dcode1 dcode0 dtrim74 dtrim73 dtrim72 dtrim71 dtrim70 dtrim69
+ dtrim68 dtrim67 dtrim66 dtrim65 dtrim64 dtrim63 dtrim62 dtrim61 dtrim60 dtrim59 dtrim58 dtrim57
+ dtrim56 dtrim55 dtrim54 dtrim53 dtrim52 dtrim51 dtrim50 dtrim49 dtrim48 dtrim47 dtrim46 dtrim45
+ dtrim44 dtrim43 dtrim42 dtrim41 dtrim40 dtrim39 dtrim38 dtrim37 dtrim36 dtrim35 dtrim34 dtrim33
+ dtrim32 dtrim31 dtrim30 dtrim29 dtrim28 dtrim27 dtrim26 dtrim25 dtrim24 dtrim23 dtrim22 dtrim21
+ dtrim20 dtrim19 dtrim18 dtrim17 dtrim16 dtrim15 dtrim14 dtrim13 dtrim12 dtrim11 dtrim10 dtrim9
+ dtrim8 dtrim7 dtrim6 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0]
+ [ready cal cal_done code3 code2 code1 code0 trim74 trim73 trim72 trim71 trim70 trim69 trim68 trim67
+ trim66 trim65 trim64 trim63 trim62 trim61 trim60 trim59 trim58 trim57 trim56 trim55 trim54
+ trim53 trim52 trim51 trim50 trim49 trim48 trim47 trim46 trim45 trim44 trim43 trim42 trim41
+ trim40 trim39 trim38 trim37 trim36 trim35 trim34 trim33 trim32 trim31 trim30 trim29 trim28
+ trim27 trim26 trim25 trim24 trim23 trim22 trim21 trim20 trim19 trim18 trim17 trim16 trim15
+ trim14 trim13 trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0] logic_out
