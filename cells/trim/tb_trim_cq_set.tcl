# tb_trim_cq_set: clock-to-Q of the trim register's set flop (trim[3], which resets to 1) by ngspice on the kit's
# transistor netlist against the kit Liberty, as tb_trim_cq does for the reset flop: the set flop is another cell,
# with its own Liberty tables, and STA times trim[3]'s paths with them.
timing::cq_bench tb_trim_cq_set sky130_fd_sc_hd__dfstp_1
