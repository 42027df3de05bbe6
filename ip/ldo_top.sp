.subckt ldo_top VDD VSS VOUT VSENSE VREF CLK READY

* ANALOG CORE
Xcore VDD VSS VOUT VSENSE VREF CLK T0 T1 T2 T3 T4 CMP_EN CMP_STROBE CMP_OUT RAIL_OK VDD_OK POR_N ldo_core

* INPUT BUFFERS
* The analog outputs drive kit gates, as they will drive the synthesised logic.
Xbuf_clk  clk_buf     CLK     VDD VSS sg13g2_buf_2
Xbuf_por  por_n_buf   POR_N   VDD VSS sg13g2_buf_1
Xbuf_rail rail_ok_buf RAIL_OK VDD VSS sg13g2_buf_1
Xbuf_vdd  vdd_ok_buf  VDD_OK  VDD VSS sg13g2_buf_1
Xbuf_cmp  cmp_out_buf CMP_OUT VDD VSS sg13g2_buf_1

* INPUT BRIDGES
* One threshold at half the supply, since a level between in_low and in_high
* reads as unknown, and 0 to x to 1 on the clock is two rising edges in Verilog.
Abridge_in [clk_buf por_n_buf rail_ok_buf vdd_ok_buf cmp_out_buf] [clk_d por_n_d rail_ok_d vdd_ok_d cmp_d] trim_adc
.model trim_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* TRIM LOGIC
* Vector order is the port order of ldo_trim_cosim, most significant bit first.
Alogic [clk_d por_n_d rail_ok_d vdd_ok_d cmp_d]
+ [ready_d cmp_en_d cmp_strobe_d t4_d t3_d t2_d t1_d t0_d] trim_logic
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ldo_trim.vvp"] delay=200p

* OUTPUT BRIDGES
* An unknown output would sit at mid-rail, where the buffers show it.
Abridge_out [ready_d cmp_en_d cmp_strobe_d t4_d t3_d t2_d t1_d t0_d]
+ [ready_a cmp_en_a cmp_strobe_a t4_a t3_a t2_a t1_a t0_a] trim_dac
.model trim_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=100p t_fall=100p

* OUTPUT BUFFERS
Xbuf_t0     T0         t0_a         VDD VSS sg13g2_buf_1
Xbuf_t1     T1         t1_a         VDD VSS sg13g2_buf_1
Xbuf_t2     T2         t2_a         VDD VSS sg13g2_buf_1
Xbuf_t3     T3         t3_a         VDD VSS sg13g2_buf_1
Xbuf_t4     T4         t4_a         VDD VSS sg13g2_buf_1
Xbuf_en     CMP_EN     cmp_en_a     VDD VSS sg13g2_buf_1
Xbuf_strobe CMP_STROBE cmp_strobe_a VDD VSS sg13g2_buf_1

* READY GATE
* The logic is clocked, so its READY holds when the clock stops. RAIL_OK falls once VAUX
* has drooped after the last clock edge, and the pin falls with it.
Xready      ready_rail ready_a rail_ok_buf VDD VSS sg13g2_and2_1
Xbuf_ready  READY      ready_rail   VDD VSS sg13g2_buf_4  ; drives the pin and the route beyond it

* LOGIC INPUT PINS
* The bridges draw no current, so the pins of the synthesised logic are placed
* on the buffer outputs as their liberty capacitance at typical.
Cpin_clk  clk_buf     VSS 62f   ; 22 flop clock pins of 2.8 fF
Cpin_por  por_n_buf   VSS 113f  ; 22 flop reset pins of 5.1 fF
Cpin_rail rail_ok_buf VSS 2f    ; one flop data pin
Cpin_vdd  vdd_ok_buf  VSS 2f
Cpin_cmp  cmp_out_buf VSS 10f   ; about five gate inputs

* WIRE LOADS
* 0.1 fF per um of route and 1 fF a via stack, with the logic placed beside
* the divider and the comparator and the start-up block across the core.
Cw_clk        CLK        VSS 12f  ; 100 um from the pin, two via stacks
Cw_clk_buf    clk_buf    VSS 6f   ; 40 um to the clock root, two via stacks
Cw_t0         T0         VSS 10f  ; 80 um to the switch tree, two via stacks
Cw_t1         T1         VSS 10f
Cw_t2         T2         VSS 10f
Cw_t3         T3         VSS 10f
Cw_t4         T4         VSS 10f
Cw_cmp_en     CMP_EN     VSS 8f   ; 60 um to the comparator, two via stacks
Cw_cmp_strobe CMP_STROBE VSS 8f
Cw_cmp_out    CMP_OUT    VSS 8f
Cw_rail_ok    RAIL_OK    VSS 17f  ; 150 um from the start-up block, two via stacks
Cw_vdd_ok     VDD_OK     VSS 12f  ; 100 um from the supply detector, two via stacks
Cw_por_n      POR_N      VSS 17f
Cw_ready      READY      VSS 12f  ; 100 um to the pin, two via stacks
Cw_por_n_buf  por_n_buf   VSS 8f  ; 60 um to the reset tree, two via stacks
Cw_rail_buf   rail_ok_buf VSS 6f  ; 10 um to the synchroniser and 30 um on to the READY gate, two via stacks
Cw_ready_rail ready_rail  VSS 3f  ; 10 um from the READY gate to the pin's buffer, two via stacks
Cw_vdd_buf    vdd_ok_buf  VSS 3f
Cw_cmp_buf    cmp_out_buf VSS 4f  ; 20 um to the decision logic, two via stacks

.ends
