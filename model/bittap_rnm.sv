// ==== bittap_rnm.sv: real-number model of the bittap IP ====
//
// The analog blocks are event models with real delays (line_rnm, pd_rnm, sampler_rnm), their parameters in the
// package bittap_params, which the model bench writes for each corner from its own block simulations. The
// controller is the RTL itself (rtl/dll_ctrl.sv), clocked by CLK: the clock buffer's delay to CKC is left out,
// and VAR_DELAY_PS counts from CLK.

`timescale 1ps / 1fs

module bittap_rnm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       in,
    input  logic       load,
    input  logic [5:0] load_code,
    output logic [7:0] q,
    output logic       locked,
    output logic [5:0] code
);

  logic [39:0] var_line;
  logic [8:0]  phi;
  logic        ck, up, half;
  int          line_code, dark;

  dll_ctrl u_ctrl (
      .clk      (clk),
      .rst_n    (rst_n),
      .up       (up),
      .half     (half),
      .load     (load),
      .load_code(load_code),
      .var_line (var_line),
      .locked   (locked),
      .code     (code)
  );

  line_rnm u_line (
      .clk     (clk),
      .var_line(var_line),
      .phi     (phi),
      .ck      (ck),
      .code    (line_code),
      .dark    (dark)
  );

  pd_rnm u_pd (
      .fb    (phi[8]),
      .ref_in(phi[0]),
      .ck    (ck),
      .up    (up),
      .half  (half)
  );

  sampler_rnm u_sampler (
      .phi(phi[7:0]),
      .ck (ck),
      .in (in),
      .q  (q)
  );

endmodule
