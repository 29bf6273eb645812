// ==== reset_tb.sv: Icarus reset test of the controller ====

`timescale 1ps / 1fs

module reset_tb #(
    parameter bit  GATES     = 1'b0,
    parameter real SETTLE_PS = GATES ? 500.0 : 1.0
);

  localparam real PERIOD_PS  = 4000.0;
  localparam int  RUN_CYCLES = 300;      // after the first release
  localparam int  SEED       = 11;

  // Inputs are unknown where silicon leaves them so: rst_n before the power-on reset, up and half until the phase
  // detector's flops (no reset) see their first falling edge, and load_code whenever load is 0.
  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic        up = 1'bx;
  logic        half = 1'bx;
  logic        load = 1'b0;
  logic [5:0]  load_code = 6'bz;
  logic [39:0] var_line;
  logic        locked;
  logic [5:0]  code;
  integer      seed = SEED;

  dll_ctrl dut (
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

  // first rising edge at 1 T, after the reset assertion at T/8
  initial begin
    #(PERIOD_PS);
    forever begin
      clk = 1'b1;
      #(PERIOD_PS / 2.0) clk = 1'b0;
      #(PERIOD_PS / 2.0);
    end
  end

  // ---- the phase detector's flops ----
  always @(negedge clk) begin
    up <= $dist_uniform(seed, 0, 1);
    half <= $dist_uniform(seed, 0, 1);
  end

  // ---- unknown outputs ----
  // Read SETTLE_PS after each clock edge, and in the RTL after each change too. Cells with unit delays pass through
  // unknowns between two levels, so at gate level the reads wait 500 ps and skip the changes.
  localparam int OUTPUTS = 47;

  bit armed = 1'b0;
  bit unknown[OUTPUTS];
  int reads = 0;

  initial for (int k = 0; k < OUTPUTS; k++) unknown[k] = 1'b0;

  function automatic string output_name(input int k);
    if (k < 40) return $sformatf("VAR %0d", k);
    if (k == 40) return "locked";
    return $sformatf("code[%0d]", k - 41);
  endfunction

  task automatic read_outputs();
    logic [OUTPUTS-1:0] levels;
    levels = {code, locked, var_line};
    reads++;
    for (int k = 0; k < OUTPUTS; k++)
      if ((levels[k] === 1'bx || levels[k] === 1'bz) && !unknown[k]) begin
        unknown[k] = 1'b1;
        $display("unknown: %s reads %b at %0t ps", output_name(k), levels[k], $realtime);
      end
  endtask

  always @(clk) if (armed) #(SETTLE_PS) read_outputs();
  always @(var_line or locked or code) if (armed && !GATES) #(SETTLE_PS) read_outputs();

  // one-cycle load with a known code, mid-cycle
  task automatic load_once(input logic [5:0] code);
    @(negedge clk);
    #(PERIOD_PS / 8.0);
    load = 1'b1;
    load_code = code;
    @(negedge clk);
    #(PERIOD_PS / 8.0);
    load = 1'b0;
    load_code = 6'bz;
  endtask

  initial begin : plan
    int count;
    #(PERIOD_PS / 8.0) rst_n = 1'b0;
    armed = 1'b1;
    #(SETTLE_PS) read_outputs();

    repeat (10) @(posedge clk);
    #(PERIOD_PS / 4.0) rst_n = 1'b1;
    repeat (RUN_CYCLES / 3) @(posedge clk);
    load_once(6'd17);
    repeat (RUN_CYCLES / 3) @(posedge clk);
    load_once(6'd63);
    repeat (RUN_CYCLES / 3) @(posedge clk);

    // second reset, asserted and released mid-cycle
    #(PERIOD_PS / 8.0) rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #(PERIOD_PS / 4.0) rst_n = 1'b1;
    repeat (40) @(posedge clk);
    #(PERIOD_PS / 2.0);

    count = 0;
    for (int k = 0; k < OUTPUTS; k++) count += unknown[k];
    $display("reset_reads = %0d", reads);
    $display("reset_unknowns = %0d", count);
    $finish;
  end

endmodule
