* Controller boundary: puf_ctrl in d_cosim between XSPICE bridges and kit cells

* The d_cosim model ctrl_cosim is defined by the deck, because only the deck
* knows the path of build/cosim/puf_ctrl_cosim.so. Bridge levels follow .param vddd.

.subckt ctrl clk rst_n start ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 ch8 ch9 ch10 ch11 ch12 ch13
+ ch14 ch15 ch16 ch17 ch18 ch19 ch20 ch21 ch22 ch23 ch24 ch25 ch26 ch27 ch28 ch29 ch30
+ ch31 nmin0 nmin1 nmin2 nmax0 nmax1 nmax2 osca oscb q1 q2 launch sel0 sel1 sel2 sel3 sel4
+ sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19
+ sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 par done
+ response unreliable count0 count1 count2 count3 count4 count5 vddd vss

* The XSPICE defaults of 1 ns are slower than one loop pass, so every delay is set
.model ctrl_adc adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p
.model ctrl_dac dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=50p t_fall=50p

* Bench inputs
abench [clk rst_n start nmin2 nmin1 nmin0 nmax2 nmax1 nmax0
+ ch31 ch30 ch29 ch28 ch27 ch26 ch25 ch24 ch23 ch22 ch21 ch20
+ ch19 ch18 ch17 ch16 ch15 ch14 ch13 ch12 ch11 ch10 ch9 ch8 ch7 ch6 ch5 ch4 ch3 ch2
+ ch1 ch0]
+ [d_clk d_rst_n d_start d_nmin2 d_nmin1 d_nmin0 d_nmax2 d_nmax1 d_nmax0
+ d_ch31 d_ch30 d_ch29 d_ch28 d_ch27 d_ch26 d_ch25 d_ch24
+ d_ch23 d_ch22 d_ch21 d_ch20 d_ch19 d_ch18 d_ch17 d_ch16 d_ch15 d_ch14 d_ch13 d_ch12
+ d_ch11 d_ch10 d_ch9 d_ch8 d_ch7 d_ch6 d_ch5 d_ch4 d_ch3 d_ch2 d_ch1 d_ch0] ctrl_adc

* Core outputs
* oscb gets the same buffer as osca, unused, so that outa and outb carry equal loads
xosca osc_buf osca vddd vss sg13g2_buf_1
xoscb oscb_buf oscb vddd vss sg13g2_buf_1
xq1 q1_buf q1 vddd vss sg13g2_buf_1
xq2 q2_buf q2 vddd vss sg13g2_buf_1
acore [osc_buf q1_buf q2_buf] [d_osc d_q1 d_q2] ctrl_adc

* Controller
* Ports follow the width classes of the generated model, each vector from its msb
acosim [d_clk d_rst_n d_start d_osc d_q1 d_q2
+ d_nmin2 d_nmin1 d_nmin0 d_nmax2 d_nmax1 d_nmax0
+ d_ch31 d_ch30 d_ch29 d_ch28 d_ch27 d_ch26 d_ch25 d_ch24 d_ch23 d_ch22 d_ch21 d_ch20
+ d_ch19 d_ch18 d_ch17 d_ch16 d_ch15 d_ch14 d_ch13 d_ch12 d_ch11 d_ch10 d_ch9 d_ch8
+ d_ch7 d_ch6 d_ch5 d_ch4 d_ch3 d_ch2 d_ch1 d_ch0]
+ [d_launch d_par d_done d_response d_unreliable
+ d_count5 d_count4 d_count3 d_count2 d_count1 d_count0
+ d_sel31 d_sel30 d_sel29 d_sel28 d_sel27 d_sel26 d_sel25 d_sel24 d_sel23 d_sel22
+ d_sel21 d_sel20 d_sel19 d_sel18 d_sel17 d_sel16 d_sel15 d_sel14 d_sel13 d_sel12
+ d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0]
+ ctrl_cosim

* Outputs to the bench
adone [d_done d_response d_unreliable d_count5 d_count4 d_count3 d_count2 d_count1
+ d_count0] [done response unreliable count5 count4 count3 count2 count1 count0] ctrl_dac

* Outputs to the core, each through a kit buffer
adrive [d_launch d_par
+ d_sel31 d_sel30 d_sel29 d_sel28 d_sel27 d_sel26 d_sel25 d_sel24 d_sel23 d_sel22
+ d_sel21 d_sel20 d_sel19 d_sel18 d_sel17 d_sel16 d_sel15 d_sel14 d_sel13 d_sel12
+ d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0]
+ [a_launch a_par
+ a_sel31 a_sel30 a_sel29 a_sel28 a_sel27 a_sel26 a_sel25 a_sel24 a_sel23 a_sel22
+ a_sel21 a_sel20 a_sel19 a_sel18 a_sel17 a_sel16 a_sel15 a_sel14 a_sel13 a_sel12
+ a_sel11 a_sel10 a_sel9 a_sel8 a_sel7 a_sel6 a_sel5 a_sel4 a_sel3 a_sel2 a_sel1 a_sel0]
+ ctrl_dac
* Launch is one net for both loop-gate inputs. Each path's feedback edge kicks it through
* its NAND's gate, so it is held by a strong buffer at the gate's axis.
xlaunch launch a_launch vddd vss sg13g2_buf_8
xpar par a_par vddd vss sg13g2_buf_2
xsel0 sel0 a_sel0 vddd vss sg13g2_buf_2
xsel1 sel1 a_sel1 vddd vss sg13g2_buf_2
xsel2 sel2 a_sel2 vddd vss sg13g2_buf_2
xsel3 sel3 a_sel3 vddd vss sg13g2_buf_2
xsel4 sel4 a_sel4 vddd vss sg13g2_buf_2
xsel5 sel5 a_sel5 vddd vss sg13g2_buf_2
xsel6 sel6 a_sel6 vddd vss sg13g2_buf_2
xsel7 sel7 a_sel7 vddd vss sg13g2_buf_2
xsel8 sel8 a_sel8 vddd vss sg13g2_buf_2
xsel9 sel9 a_sel9 vddd vss sg13g2_buf_2
xsel10 sel10 a_sel10 vddd vss sg13g2_buf_2
xsel11 sel11 a_sel11 vddd vss sg13g2_buf_2
xsel12 sel12 a_sel12 vddd vss sg13g2_buf_2
xsel13 sel13 a_sel13 vddd vss sg13g2_buf_2
xsel14 sel14 a_sel14 vddd vss sg13g2_buf_2
xsel15 sel15 a_sel15 vddd vss sg13g2_buf_2
xsel16 sel16 a_sel16 vddd vss sg13g2_buf_2
xsel17 sel17 a_sel17 vddd vss sg13g2_buf_2
xsel18 sel18 a_sel18 vddd vss sg13g2_buf_2
xsel19 sel19 a_sel19 vddd vss sg13g2_buf_2
xsel20 sel20 a_sel20 vddd vss sg13g2_buf_2
xsel21 sel21 a_sel21 vddd vss sg13g2_buf_2
xsel22 sel22 a_sel22 vddd vss sg13g2_buf_2
xsel23 sel23 a_sel23 vddd vss sg13g2_buf_2
xsel24 sel24 a_sel24 vddd vss sg13g2_buf_2
xsel25 sel25 a_sel25 vddd vss sg13g2_buf_2
xsel26 sel26 a_sel26 vddd vss sg13g2_buf_2
xsel27 sel27 a_sel27 vddd vss sg13g2_buf_2
xsel28 sel28 a_sel28 vddd vss sg13g2_buf_2
xsel29 sel29 a_sel29 vddd vss sg13g2_buf_2
xsel30 sel30 a_sel30 vddd vss sg13g2_buf_2
xsel31 sel31 a_sel31 vddd vss sg13g2_buf_2

.ends ctrl
