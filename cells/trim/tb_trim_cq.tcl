# tb_trim_cq: clock-to-Q of the trim register's reset flop (the bits that reset to 0) by ngspice on the kit's
# transistor netlist, against the kit Liberty at the same point (cq_slew, cq_load of spec/timing.tsv), at each
# spec corner's Liberty (flow/timing.tcl: cq_bench defines the script, cq_tokens, cq_figures). The DUT is the kit
# cell, not the block: the register is made of these cells, and the Liberty that STA times the register with
# describes exactly this netlist (flow/sta.tcl fails a block that uses a flop no such bench checks). The run uses
# the Liberty's temperature and supply (the conditions proc), so the header of the result names them and the
# Liberty.
timing::cq_bench tb_trim_cq sky130_fd_sc_hd__dfrtp_1
