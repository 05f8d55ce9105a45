// Gate case of the cell check (tests/test_gates_digital.tcl): every instance a kit standard cell, must PASS.
module gate_cells (a, y);
  input a;
  output y;
  wire n1;
  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(y));
endmodule
