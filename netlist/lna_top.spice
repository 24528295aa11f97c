* The kit's standard cells, through a file that make cosim writes from PDK_ROOT
.include ../build/cosim/stdcells.spice

.subckt lna_top rfin outp outn ibias vdd vss clk rst_n we wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 params: vlogic=1.2

* LOGIC INPUTS
XBCLK clk_buf clk vdd vss sg13g2_buf_1
XBRST rst_n_buf rst_n vdd vss sg13g2_buf_1
XBWE we_buf we vdd vss sg13g2_buf_1
XBW6 wdata6_buf wdata6 vdd vss sg13g2_buf_1
XBW5 wdata5_buf wdata5 vdd vss sg13g2_buf_1
XBW4 wdata4_buf wdata4 vdd vss sg13g2_buf_1
XBW3 wdata3_buf wdata3 vdd vss sg13g2_buf_1
XBW2 wdata2_buf wdata2 vdd vss sg13g2_buf_1
XBW1 wdata1_buf wdata1 vdd vss sg13g2_buf_1
XBW0 wdata0_buf wdata0 vdd vss sg13g2_buf_1
AIN [%vd(clk_buf vss) %vd(rst_n_buf vss) %vd(we_buf vss) %vd(wdata6_buf vss) %vd(wdata5_buf vss)
+ %vd(wdata4_buf vss) %vd(wdata3_buf vss) %vd(wdata2_buf vss) %vd(wdata1_buf vss) %vd(wdata0_buf vss)]
+ [clk_dig rst_n_dig we_dig wdata6_dig wdata5_dig wdata4_dig wdata3_dig wdata2_dig wdata1_dig wdata0_dig] lna_top_in
.model lna_top_in adc_bridge in_low={vlogic/2} in_high={vlogic/2} rise_delay=10p fall_delay=10p

* TRIM REGISTER
* Port order is lna_ctrl's, inputs then outputs, each vector most significant bit first.
* rdata is not read back here, and no switch of the core takes bp_n since the bypass switches
* became NMOS, so those bits end on digital nodes with no load.
ACTRL [clk_dig rst_n_dig we_dig wdata6_dig wdata5_dig wdata4_dig wdata3_dig wdata2_dig wdata1_dig wdata0_dig]
+ [amp_en_dig lg_n_dig lg_dig bp_n_dig bp_dig code3_dig code2_dig code1_dig code0_dig
+ rdata6_dig rdata5_dig rdata4_dig rdata3_dig rdata2_dig rdata1_dig rdata0_dig] lna_top_ctrl
.model lna_top_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/lna_ctrl.vvp"] delay=100p

* REGISTER OUTPUTS TO THE AMPLIFIER
AOUT [amp_en_dig lg_n_dig lg_dig bp_dig code3_dig code2_dig code1_dig code0_dig]
+ [%vd(amp_en_bridge vss) %vd(lg_n_bridge vss) %vd(lg_bridge vss) %vd(bp_bridge vss)
+ %vd(code3_bridge vss) %vd(code2_bridge vss) %vd(code1_bridge vss) %vd(code0_bridge vss)] lna_top_out
.model lna_top_out dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2} t_rise=100p t_fall=100p
XBEN amp_en amp_en_bridge vdd vss sg13g2_buf_1
XBLG lg_n lg_n_bridge vdd vss sg13g2_buf_1
XBLGH lg lg_bridge vdd vss sg13g2_buf_1
XBBP bp bp_bridge vdd vss sg13g2_buf_1
XBC3 code3 code3_bridge vdd vss sg13g2_buf_1
XBC2 code2 code2_bridge vdd vss sg13g2_buf_1
XBC1 code1 code1_bridge vdd vss sg13g2_buf_1
XBC0 code0 code0_bridge vdd vss sg13g2_buf_1

XLNA rfin outp outn ibias amp_en code0 code1 code2 code3 lg_n lg bp vdd vss lna
.ends lna_top
