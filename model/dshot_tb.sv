// ==== dshot_tb.sv: double-shot record of the model, locked ====
//
// The register is preset to LOCK_CODE through reset release and then tracks, so the loop alternates between the
// limit cycle's two codes. After SETTLE_CYCLES, EDGES rising input edges follow, edge k at (6k + u_k) T after the
// record's start with u_k uniform in [0, 1) from the fixed seed, each pulse 2.5 T long. The edges form EDGES / 2
// disjoint pairs, and the double-shot error of a pair is the error of its decoded interval.
// Writes edges.txt (true and decoded time of every edge), words.txt (every retimed word of the record) and
// taps.txt (the model's mean tap positions after PHI0 at each code it ran), and prints the figures.

`timescale 1ps / 1fs

module dshot_tb #(
    parameter int EDGES = 2000,     // the model bench's record; the long records (make model-records) set more
    parameter int EDGE_SEED = 2     // the edges' seed; the long records run several records of other seeds
);
  import bittap_params::*;
  import decode::*;

  localparam int SETTLE_CYCLES = 200;
  localparam int SPACING = 6;             // periods from one edge to the next
  localparam int RECORD_CYCLES = EDGES * SPACING + 8;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       in = 1'b0;
  logic       load = 1'b1;
  logic [7:0] q;
  integer     seed = EDGE_SEED;

  bittap_rnm dut (
      .clk      (clk),
      .rst_n    (rst_n),
      .in       (in),
      .load     (load),
      .load_code(6'(LOCK_CODE)),
      .q        (q)
  );

  always #(PERIOD_PS / 2.0) clk = !clk;

  // ---- clock edges and retimed words ----
  real          clk_rise[$];
  logic [7:0]   retimed[$];
  int           ck_edges = 0;

  always @(posedge clk) clk_rise.push_back($realtime);
  always @(posedge dut.ck) begin
    #1;
    if (ck_edges >= 2) retimed.push_back(q);
    ck_edges++;
  end

  // ---- the model's tap positions at each code ----
  real tap_sum[0:40][0:7];
  int  tap_count[0:40][0:7];   // per tap: the run can end inside a cycle
  real phi0_at;
  int  phi0_code;

  initial
    for (int c = 0; c <= 40; c++) begin
      for (int i = 0; i < 8; i++) begin
        tap_sum[c][i] = 0.0;
        tap_count[c][i] = 0;
      end
    end

  always @(posedge dut.phi[0]) begin
    phi0_at = $realtime;
    phi0_code = dut.line_code;
    tap_count[phi0_code][0]++;
  end
  for (genvar i = 1; i < 8; i++) begin : g_tap
    always @(posedge dut.phi[i]) begin
      tap_sum[phi0_code][i] += $realtime - phi0_at;
      tap_count[phi0_code][i]++;
    end
  end

  // ---- stimulus and record ----
  real true_ps[EDGES];
  int  record_start, record_word;

  initial begin : run
    logic [7:0] word;
    real t0, err, sum2;
    int fd, n, pairs, dark_before;

    #1 rst_n = 1'b0;
    repeat (10) @(posedge clk);
    #(PERIOD_PS / 4.0) rst_n = 1'b1;
    repeat (6) @(posedge clk);
    #(PERIOD_PS / 4.0) load = 1'b0;
    repeat (SETTLE_CYCLES) @(posedge clk);

    record_start = clk_rise.size() - 1;
    dark_before = dut.dark;
    // the clock edge at t0 launches the next CK edge, whose word is pushed two CK edges later
    record_word = ck_edges;
    if (CLKBUF_PS + stage_ps(LOCK_CODE) + CK_SKEW_PS >= PERIOD_PS / 2.0)
      $fatal(1, "dshot_tb: CK comes later than T/2 after CLK; the words can't be aligned");
    t0 = clk_rise[record_start];
    for (int k = 0; k < EDGES; k++) begin
      true_ps[k] = (SPACING * k + 1 + $dist_uniform(seed, 0, 999999) / 1.0e6) * PERIOD_PS;
      #(t0 + true_ps[k] - $realtime) in = 1'b1;
      #(2.5 * PERIOD_PS) in = 1'b0;
    end
    while (clk_rise.size() < record_start + RECORD_CYCLES + 4) @(posedge clk);
    #(PERIOD_PS / 2.0);

    if (dut.dark != dark_before)
      $fatal(1, "dshot_tb: %0d clock edges met a code with no stage delay in the record", dut.dark - dark_before);

    // words of the record: word c is the sample cycle of clock edge record_start + c
    words.delete();
    for (int c = 0; c < RECORD_CYCLES; c++) words.push_back(retimed[record_word + c]);
    n = decode_words(PERIOD_PS);
    if (n < 0) $fatal(1, "dshot_tb: the record holds a bubble that can't be voted");
    if (n != EDGES) $fatal(1, "dshot_tb: %0d edges decoded of %0d", n, EDGES);

    fd = $fopen("words.txt", "w");
    $fdisplay(fd, "# cycle word (bit 0 first); cycle 0 is the record's first");
    for (int c = 0; c < RECORD_CYCLES; c++) begin
      word = words[c];
      $fwrite(fd, "%0d ", c);
      for (int i = 0; i < 8; i++) $fwrite(fd, "%0d", word[i]);
      $fwrite(fd, "\n");
    end
    $fclose(fd);

    fd = $fopen("edges.txt", "w");
    $fdisplay(fd, "true_ps decoded_ps flags");
    for (int k = 0; k < EDGES; k++)
      $fdisplay(fd, "%.4f %.4f %0d", true_ps[k], times_ps[k], flags[k]);
    $fclose(fd);

    sum2 = 0.0;
    pairs = 0;
    for (int k = 0; k + 1 < EDGES; k += 2) begin
      err = (times_ps[k + 1] - times_ps[k]) - (true_ps[k + 1] - true_ps[k]);
      sum2 += err * err;
      pairs++;
    end

    fd = $fopen("taps.txt", "w");
    $fdisplay(fd, "code cycles tap1_ps tap2_ps tap3_ps tap4_ps tap5_ps tap6_ps tap7_ps");
    for (int c = 0; c <= 40; c++)
      if (tap_count[c][7] > 0) begin
        $fwrite(fd, "%0d %0d", c, tap_count[c][7]);
        for (int i = 1; i < 8; i++) $fwrite(fd, " %.4f", tap_sum[c][i] / tap_count[c][i]);
        $fwrite(fd, "\n");
      end
    $fclose(fd);

    $display("model_edges = %0d", n);
    $display("model_pairs = %0d", pairs);
    $display("dshot_rms_ps = %.4f", $sqrt(sum2 / pairs));
    $finish;
  end

endmodule
