* Capture latches and latch enable

.subckt rf_ctrl clk rst_n a_ce a_we a_addr0 a_addr1 a_addr2 a_addr3
+ b_ce b_addr0 b_addr1 b_addr2 b_addr3 rwl_a rwl_b we_en
+ a_ce_q a_we_q a_addr_q0 a_addr_q1 a_addr_q2 a_addr_q3
+ b_ce_q b_addr_q0 b_addr_q1 b_addr_q2 b_addr_q3 lat_open vdd vss

* latch enable, low from clk rise until both replicas and we_en are low
xopen open_n clk we_en rwl_a rwl_b vdd vss sg13g2_nor4_1
xbuf capture_open open_n vdd vss sg13g2_buf_4

* data-latch clock of the 32 columns, buffered apart and open only for a write
* About 400 fF of gates and drawn column wiring hang on this line, which would
* hold the capture latches open past the input change 0.5 ns after CLK at ss.
* Gating it with the write-enable pin spares that load in every read cycle; the
* NAND and inverter are the same two stages as a buffer, so it closes as early.
xgatec lat_close open_n a_we vdd vss sg13g2_nand2_2
xbufc lat_open lat_close vdd vss sg13g2_inv_8

* enables, cleared by reset
xla_ce a_ce_q a_ce capture_open rst_n vdd vss sg13g2_dlhrq_1
xla_we a_we_q a_we capture_open rst_n vdd vss sg13g2_dlhrq_1
xlb_ce b_ce_q b_ce capture_open rst_n vdd vss sg13g2_dlhrq_1

* addresses
xla0 a_addr_q0 a_addr0 capture_open vdd vss sg13g2_dlhq_1
xla1 a_addr_q1 a_addr1 capture_open vdd vss sg13g2_dlhq_1
xla2 a_addr_q2 a_addr2 capture_open vdd vss sg13g2_dlhq_1
xla3 a_addr_q3 a_addr3 capture_open vdd vss sg13g2_dlhq_1
xlb0 b_addr_q0 b_addr0 capture_open vdd vss sg13g2_dlhq_1
xlb1 b_addr_q1 b_addr1 capture_open vdd vss sg13g2_dlhq_1
xlb2 b_addr_q2 b_addr2 capture_open vdd vss sg13g2_dlhq_1
xlb3 b_addr_q3 b_addr3 capture_open vdd vss sg13g2_dlhq_1

.ends rf_ctrl
