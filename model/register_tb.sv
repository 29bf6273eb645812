// ==== register_tb.sv: grouped controller against a plain register ====

`timescale 1ps / 1fs

module register_tb #(
    parameter bit GATES  = 1'b0,
    parameter int CYCLES = 20000,
    parameter int SEED   = 5
);

  localparam real PERIOD_PS   = 4000.0;
  localparam int  UNITS       = 40;
  localparam int  BOOST_STEPS = 12;
  localparam int  REPORTED    = 10;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        up = 1'b0;
  logic        half = 1'b1;
  logic        load = 1'b0;
  logic [5:0]  load_code = 6'd0;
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

  initial begin
    #(PERIOD_PS / 2.0);
    forever #(PERIOD_PS / 2.0) clk = !clk;
  end

  // ---- reference: one 40-bit register on the free clock ----
  localparam int CLIMB = 0;
  localparam int BOOST = 1;
  localparam int TRACK = 2;

  logic [1:0]  ref_reset_sync;
  logic        ref_up, ref_half, ref_have_dir, ref_last_up, ref_locked;
  logic [1:0]  ref_count;
  int          ref_mode, ref_boost_left;
  logic [39:0] ref_on;

  function automatic logic [39:0] thermometer(input int n);
    logic [39:0] v;
    for (int k = 0; k < UNITS; k++) v[k] = (k < n);
    return v;
  endfunction

  function automatic int ones(input logic [39:0] v);
    int n;
    n = 0;
    for (int k = 0; k < UNITS; k++) n += v[k];
    return n;
  endfunction

  always @(posedge clk or negedge rst_n)
    if (!rst_n) ref_reset_sync <= 2'b00;
    else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  always @(posedge clk or negedge ref_reset_sync[1]) begin : reference
    bit dir;
    if (!ref_reset_sync[1]) begin
      ref_up         <= 1'b0;
      ref_half       <= 1'b1;
      ref_count      <= 2'd0;
      ref_mode       <= CLIMB;
      ref_boost_left <= 0;
      ref_on         <= '0;
      ref_have_dir   <= 1'b0;
      ref_last_up    <= 1'b0;
      ref_locked     <= 1'b0;
    end else begin
      ref_up    <= up;
      ref_half  <= half;
      ref_count <= load ? 2'd0 : ref_count + 2'd1;
      if (load) begin
        ref_on       <= thermometer(load_code > UNITS ? UNITS : load_code);
        ref_mode     <= TRACK;
        ref_have_dir <= 1'b0;
        ref_locked   <= 1'b0;
      end else if (ref_count == 2'd3) begin
        dir = (ref_mode == TRACK) ? ref_up : 1'b1;
        ref_on <= dir ? {ref_on[38:0], 1'b1} : {1'b0, ref_on[39:1]};
        case (ref_mode)
          CLIMB:
            if (!ref_half) begin
              ref_mode       <= BOOST;
              ref_boost_left <= BOOST_STEPS - 1;
            end
          BOOST: begin
            ref_boost_left <= ref_boost_left - 1;
            if (ref_boost_left == 1) ref_mode <= TRACK;
          end
          default: begin
            ref_have_dir <= 1'b1;
            ref_last_up  <= dir;
            ref_locked   <= ref_locked || (ref_have_dir && dir != ref_last_up);
          end
        endcase
      end
    end
  end

  // ---- stimulus ----
  // Inputs change on falling edges, as the phase detector's flops and the host's clk logic change them. Each
  // episode after a reset climbs for a random count of cycles (past code 40 at times), then HALF wanders. UP
  // turns with a probability chosen for the episode, so the register both dithers and runs into either end.
  int  turn_odds = 3;
  int  climb_left = 0;
  bit  armed = 1'b0;

  function automatic int draw(input int low, input int high);
    return $dist_uniform(seed, low, high);
  endfunction

  task automatic new_episode();
    int pick;
    pick = draw(0, 2);
    turn_odds = (pick == 0) ? 2 : (pick == 1 ? 20 : 200);
    climb_left = draw(0, 220);
  endtask

  always @(negedge clk) if (armed) begin
    load <= 1'b0;
    if (draw(1, turn_odds) == 1) up <= !up;
    if (climb_left > 0) begin
      climb_left--;
      half <= 1'b1;
    end else if (draw(1, 8) == 1) half <= !half;
    if (draw(1, 400) == 1) begin
      load      <= 1'b1;
      load_code <= 6'(draw(0, 63));
    end
  end

  // A reset asserted and released away from the rising edges, so the two synchronisers see the same release
  initial begin : resets
    #(PERIOD_PS / 4.0) rst_n = 1'b0;
    #(3.0 * PERIOD_PS) rst_n = 1'b1;
    new_episode();
    armed = 1'b1;
    forever begin
      @(negedge clk);
      if (draw(1, 1500) == 1) begin
        #(PERIOD_PS / 8.0 * draw(1, 3)) rst_n = 1'b0;
        repeat (draw(1, 3)) @(negedge clk);
        #(PERIOD_PS / 8.0) rst_n = 1'b1;
        new_episode();
      end
    end
  end

  // ---- comparison ----
  int cycles = 0, mismatches = 0, steps = 0, turns = 0, locks = 0, saturated = 0, loads = 0;
  int last_code = 0;
  int last_dir = 0;
  bit last_locked = 1'b0;

  always @(negedge clk) if (armed) begin : compare
    int n;
    logic [5:0] want_code;
    n = ones(ref_on);
    want_code = 6'(n ^ (n >> 1));
    cycles++;
    if (var_line !== ~ref_on || locked !== ref_locked || code !== want_code) begin
      mismatches++;
      if (mismatches <= REPORTED)
        $display("mismatch: cycle %0d at %0t ps: VAR %h locked %b code %b, reference VAR %h locked %b code %b",
                 cycles, $realtime, var_line, locked, code, ~ref_on, ref_locked, want_code);
    end
    if (n != last_code) begin
      steps++;
      if (last_dir != 0 && (n > last_code ? 1 : -1) != last_dir) turns++;
      last_dir = n > last_code ? 1 : -1;
    end
    if (ref_locked && !last_locked) locks++;
    if (n == 0 || n == UNITS) saturated++;
    if (load) loads++;
    last_code = n;
    last_locked = ref_locked;
    if (cycles == CYCLES) begin
      $display("register_cycles = %0d", cycles);
      $display("register_steps = %0d", steps);
      $display("register_turns = %0d", turns);
      $display("register_locks = %0d", locks);
      $display("register_saturated_cycles = %0d", saturated);
      $display("register_loads = %0d", loads);
      $display("register_mismatches = %0d", mismatches);
      $finish;
    end
  end

endmodule
