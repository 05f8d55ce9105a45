// Gate case of the cell check (tests/test_gates_digital.tcl): digital_cells_kit.v with one instance of a cell
// outside the kit library (a generic gate Yosys leaves when a mapping step is skipped), must FAIL.
module gate_cells (a, y);
  input a;
  output y;
  wire n1;
  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(n1));
  \$_NOT_ u2 (.A(n1), .Y(y));
endmodule
