* ------------------------------------------------------------------------------
* crux_tune_top.spice - crux_tune with its search logic
* ------------------------------------------------------------------------------

* search_vvp is the compiled logic, relative to the folder that ngspice runs
* in. ngspice lowers the case of this path, so it is best kept to a link or
* copy in that folder (build/logic/cal_search.vvp).

.subckt crux_tune_top rfin rfout iref clk rst_n done code0 code1 code2 vdd vss
+ params: search_vvp="cal_search.vvp"

* ------------------------------------------------------------------------------
* Analog top
* ------------------------------------------------------------------------------

xcore rfin rfout iref code0 code1 code2 det_en det_rst samp_present samp_best
+ cmp_clk cmp vdd vss crux_tune

* ------------------------------------------------------------------------------
* Search logic
* ------------------------------------------------------------------------------
* The bridges read and drive against node 0, so vss must be the ground of the
* testbench.

ainput  [clk rst_n cmp] [clk_d rst_n_d cmp_d] logic_input
asearch [clk_d rst_n_d cmp_d]
+       [code2_d code1_d code0_d det_en_d det_rst_d samp_present_d samp_best_d
+        cmp_clk_d done_d] cal_search
aoutput [code2_d code1_d code0_d det_en_d det_rst_d samp_present_d samp_best_d
+        cmp_clk_d done_d]
+       [code2 code1 code0 det_en det_rst samp_present samp_best cmp_clk done]
+       logic_output

.model logic_input  adc_bridge in_low={vdd/2} in_high={vdd/2}
+                   rise_delay=10p fall_delay=10p
.model cal_search   d_cosim simulation="ivlng" sim_args=[{search_vvp}]
+                   delay=100p
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+                   t_rise=50p t_fall=50p

.ends crux_tune_top
