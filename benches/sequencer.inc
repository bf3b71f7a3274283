* The power-up sequencer as the chip runs it: rtl/cuniq_seq.sv in Icarus through ngspice's
* d_cosim, its DIV_RST through a kit buffer (sky130_fd_sc_hd__buf_2, transistors) into the
* receiver's reset node rst. The including deck sets vdd, seq_ton (RST_N and EN rise) and
* seq_tclk (CLK's first rise through VDD/2), and its .control compiles the RTL before the
* run:
*   shell iverilog -g2012 -o cuniq_seq_cosim.vvp $ROOT/rtl/cuniq_seq.sv $ROOT/benches/logic/cosim_seq.sv
* A bridge makes ngspice cut trtol to 1 unless xtrtol says otherwise; each deck sets it.

* chip reset and receiver enable, both released at seq_ton with 200 ps edges through 1 kohm
vseq_rstn seq_rstn_s 0 pwl(0 0 {seq_ton} 0 {seq_ton+200p} {vdd})
vseq_en seq_en_s 0 pwl(0 0 {seq_ton} 0 {seq_ton+200p} {vdd})
rseq_rstn seq_rstn_s seq_rstn 1k
rseq_en seq_en_s seq_en 1k
cseq_rstn seq_rstn 0 2f
cseq_en seq_en 0 2f

* the 24 MHz reference clock, 1 ns edges through 50 ohm; its period is 33.5 periods of the
* 2fs clock, so its edges fall at no fixed phase of CKP
.param seq_tper={1/24e6}
vseq_clk seq_clk_s 0 pulse(0 {vdd} {seq_tclk-0.5n} 1n 1n {seq_tper/2-1n} {seq_tper})
rseq_clk seq_clk_s seq_clk 50
cseq_clk seq_clk 0 2f

* logic inputs, one threshold at VDD/2 so that an edge never reads as unknown
aseq_in [seq_en seq_rstn seq_clk] [seq_en_d seq_rstn_d seq_clk_d] seq_adc
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

* the RTL; the shim takes the vector's first bit as its top one, hence the order
* (in[2:0] = EN, RST_N, CLK; out[1:0] = READY, DIV_RST). Its outputs follow each CLK rise
* after d_cosim's 1 ns, about a register's clock-to-output delay at the slow corner.
aseq [seq_en_d seq_rstn_d seq_clk_d] [seq_ready_d seq_divrst_d] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["cuniq_seq_cosim.vvp"]

* register outputs: 150 ps edges through 1 kohm, about a kit register's drive
aseq_out [seq_ready_d seq_divrst_d] [seq_ready_o seq_divrst_o] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p
rseq_ready seq_ready_o seq_ready 1k
rseq_divrst seq_divrst_o seq_divrst 1k
* READY's consumer and wire
cseq_ready seq_ready 0 10f
* the wire from the sequencer to the kit buffer beside the receiver
cseq_divrst seq_divrst 0 10f

* the kit buffer on the receiver's rail, and its wire to the RST pin
xseq_buf seq_divrst 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
cseq_rst rst 0 20f
