// ==== dll_ctrl_cosim.sv: the controller with vector ports, for d_cosim ====

// vlnggen lists the ports in the order of Verilator's generated class, which groups them by C width (8, 16, 32
// and 64 bits) and keeps the declared order only within a group, so the inputs are one vector. Its C++ shim tests
// an output bit with (1 << i) on an int: a port wider than 32 bits is read wrongly (under ngspice 45 a 40-bit
// vector drove VAR 32..39 as copies of VAR 0..7), so the VAR lines are two 20-bit vectors. rtl/rtl.mk checks the
// generated port tables after every build.
//
// In the d_cosim instance each vector's bits are listed MSB first:
//   in_vec [10:0] = {clk, rst_n, up, half, load, load_code[5:0]}
//   status [6:0]  = {locked, code[5:0]}
//   out_hi [19:0] = var_line[39:20], out_lo [19:0] = var_line[19:0]

module dll_ctrl_cosim (
    input  logic [10:0] in_vec,
    output logic [6:0]  status,
    output logic [19:0] out_hi,
    output logic [19:0] out_lo
);

  dll_ctrl u_ctrl (
      .clk      (in_vec[10]),
      .rst_n    (in_vec[9]),
      .up       (in_vec[8]),
      .half     (in_vec[7]),
      .load     (in_vec[6]),
      .load_code(in_vec[5:0]),
      .var_line ({out_hi, out_lo}),
      .locked   (status[6]),
      .code     (status[5:0])
  );

endmodule
