// ==== ctrl_tb.sv: self-checking controller bench around the model ====

`timescale 1ps / 1fs

module ctrl_tb;
  import bittap_params::*;

  localparam int  NUNITS        = 40;
  localparam int  BOOST_STEPS   = 12;
  localparam int  STEP_CYCLES   = 4;
  localparam int  LOCK_RUN      = 400;     // cycles from release to the lock window's end
  localparam int  LOCK_WINDOW   = 64;
  localparam real LOCK_ERROR_PS = 150.0;
  localparam int  RULE_RUN      = 240;     // cycles after a load at the load rule's edges
  localparam int  MAX_EDGES     = 8192;    // record size and watchdog

  // ---- check categories ----
  localparam int KIND_RESET      = 0;
  localparam int KIND_CLIMB      = 1;
  localparam int KIND_BOOST      = 2;
  localparam int KIND_TRACK      = 3;
  localparam int KIND_SATURATION = 4;
  localparam int KIND_LOAD       = 5;
  localparam int KIND_LOCK       = 6;
  localparam int KIND_OFF_EDGE   = 7;
  localparam int KIND_LOCKED     = 8;
  localparam int KIND_CODE       = 9;
  localparam int KINDS           = 10;

  localparam int MODE_CLIMB = 0;
  localparam int MODE_BOOST = 1;
  localparam int MODE_TRACK = 2;

  function automatic string kind_name(input int kind);
    case (kind)
      KIND_RESET:      return "reset";
      KIND_CLIMB:      return "climb";
      KIND_BOOST:      return "boost";
      KIND_TRACK:      return "track";
      KIND_SATURATION: return "saturation";
      KIND_LOAD:       return "load";
      KIND_LOCK:       return "lock";
      KIND_OFF_EDGE:   return "off_edge";
      KIND_LOCKED:     return "locked";
      default:         return "code";
    endcase
  endfunction

  int checks[KINDS];
  int fails[KINDS];

  initial
    for (int i = 0; i < KINDS; i++) begin
      checks[i] = 0;
      fails[i] = 0;
    end

  // ---- DUT ----
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       load = 1'b0;
  logic [5:0] load_code = 6'd0;
  logic       locked;
  logic [5:0] code;

  bittap_rnm dut (
      .clk      (clk),
      .rst_n    (rst_n),
      .in       (1'b0),
      .load     (load),
      .load_code(load_code),
      .q        (),
      .locked   (locked),
      .code     (code)
  );

  always #(PERIOD_PS / 2.0) clk = !clk;

  initial begin
    #(MAX_EDGES * PERIOD_PS);
    $fatal(1, "ctrl_tb: the plan did not end within %0d cycles", MAX_EDGES);
  end

  // ---- codes ----
  function automatic logic [39:0] thermometer(input int code);
    logic [39:0] v;
    for (int k = 0; k < NUNITS; k++) v[k] = (k >= code);
    return v;
  endfunction

  // -1 unless v is a thermometer word of 0s and 1s
  function automatic int code_of(input logic [39:0] v);
    int n;
    n = 0;
    while (n < NUNITS && v[n] === 1'b0) n++;
    for (int k = n; k < NUNITS; k++) if (v[k] !== 1'b1) return -1;
    return n;
  endfunction

  function automatic int clamp(input int code);
    return code < 0 ? 0 : (code > NUNITS ? NUNITS : code);
  endfunction

  // the host's decode of the code pins; -1 for an unknown bit
  function automatic int from_gray(input logic [5:0] g);
    int n;
    if ($isunknown(g)) return -1;
    n = 0;
    for (int b = 5; b >= 0; b--) n = 2 * n + (g[b] ^ (n % 2));
    return n;
  endfunction

  // the code whose D is nearest a target delay
  function automatic int code_nearest(input real target_ps);
    int best;
    best = 0;
    for (int c = 1; c <= NUNITS; c++)
      if ((8.0 * stage_ps(c) - target_ps) ** 2 < (8.0 * stage_ps(best) - target_ps) ** 2) best = c;
    return best;
  endfunction

  int nearest;  // the code whose D is nearest T

  initial begin
    nearest = 0;
    for (int c = 1; c <= NUNITS; c++)
      if ((8.0 * stage_ps(c) - PERIOD_PS) ** 2 < (8.0 * stage_ps(nearest) - PERIOD_PS) ** 2) nearest = c;
  end

  // ---- records: clock edge k launches PHI0 edge k and PHI8 edge k ----
  int  edges = 0;
  real t_phi0[0:MAX_EDGES];
  real t_phi8[0:MAX_EDGES];       // -1 until PHI8 edge k is seen
  real due_phi8[0:MAX_EDGES];
  int  launch_code[0:MAX_EDGES];  // the code clock edge k entered the line with
  int  actual[0:MAX_EDGES];       // the register's code after clock edge k, read at the falling edge

  initial
    for (int k = 0; k <= MAX_EDGES; k++) begin
      t_phi8[k] = -1.0;
      due_phi8[k] = -1.0e12;
      launch_code[k] = -1;
      actual[k] = -1;
    end

  // PHI0 edge k arrives within T of clock edge k and before the falling edge launches at the next code, so
  // dut.line_code there is edge k's code. PHI8 edges are not counted: after a jump of many codes (reset, load) a
  // falling edge at the short delay can overtake a rising one at the long delay and swallow a pulse. Each PHI8
  // edge is given to the launch that expects it within T/4.
  always @(posedge dut.phi[0])
    if (edges > 0 && edges <= MAX_EDGES) begin
      t_phi0[edges] = $realtime;
      launch_code[edges] = dut.line_code;
      due_phi8[edges] = $realtime + 8.0 * stage_ps(dut.line_code);
    end

  always @(posedge dut.phi[8])
    for (int k = edges; k >= 1 && k > edges - 4; k--)
      if (k <= MAX_EDGES && ($realtime - due_phi8[k]) ** 2 < (PERIOD_PS / 4.0) ** 2) t_phi8[k] = $realtime;

  // ---- reference register ----
  int  expect_code = 0;
  int  mode = MODE_CLIMB;
  int  boosted = 0;
  int  phase = 0;           // rising edges since the internal release, a load or a step
  int  release_edges = 0;   // rising edges with rst_n high since the last assertion
  bit  after_release = 1'b1;
  bit  after_load = 1'b0;
  bit  up_held = 1'b0;      // the synchroniser flops' contents
  bit  half_held = 1'b1;
  int  kind = KIND_RESET;   // what the last edge did
  bit  up_forced = 1'b0;
  bit  decide = 1'b0;       // the last edge took a tracking step that the bench judges from the taps

  bit  expect_locked = 1'b0;
  bit  have_dir = 1'b0;     // a tracking step since reset or load
  int  lock_cycle = -1;     // first reversal of the tracking steps in the run from reset
  int  last_track_dir = 0;
  int  release_at = 0;
  bit  in_lock_run = 1'b0;

  bit last_up = 1'b0;

  task automatic take_step(input bit use_up, input bit use_half);
    bit dir;
    int from_mode;
    from_mode = mode;
    dir = 1'b1;
    case (mode)
      MODE_CLIMB: begin
        kind = KIND_CLIMB;
        if (!use_half) begin
          mode = MODE_BOOST;
          boosted = 1;
          kind = KIND_BOOST;
        end
      end
      MODE_BOOST: begin
        kind = KIND_BOOST;
        boosted++;
      end
      default: begin
        kind = KIND_TRACK;
        dir = use_up;
      end
    endcase
    if (mode == MODE_BOOST && boosted == BOOST_STEPS) mode = MODE_TRACK;
    if (after_load) kind = KIND_LOAD;
    if ((dir && expect_code == NUNITS) || (!dir && expect_code == 0)) kind = KIND_SATURATION;
    expect_code = clamp(expect_code + (dir ? 1 : -1));
    decide = (from_mode == MODE_TRACK) && !up_forced;
    if (from_mode == MODE_TRACK) begin
      if (have_dir && dir != last_up) expect_locked = 1'b1;
      have_dir = 1'b1;
      last_up = dir;
    end
    if (from_mode == MODE_TRACK && in_lock_run) begin
      if (last_track_dir != 0 && last_track_dir != (dir ? 1 : -1) && lock_cycle < 0)
        lock_cycle = edges - release_at;
      last_track_dir = dir ? 1 : -1;
    end
    after_load = 1'b0;
    after_release = 1'b0;
  endtask

  always @(posedge clk) begin : predict
    bit use_up, use_half;
    edges++;
    use_up = up_held;
    use_half = half_held;
    up_held = dut.u_ctrl.up;
    half_held = dut.u_ctrl.half;
    decide = 1'b0;
    if (!rst_n) kind = KIND_RESET;
    else if (release_edges < 2) begin
      release_edges++;
      kind = KIND_RESET;
    end else if (load) begin
      expect_code = load_code > NUNITS ? NUNITS : load_code;
      expect_locked = 1'b0;
      have_dir = 1'b0;
      mode = MODE_TRACK;
      phase = 0;
      kind = KIND_LOAD;
      after_load = 1'b1;
      after_release = 1'b0;
    end else begin
      phase++;
      if (phase == STEP_CYCLES) begin
        phase = 0;
        take_step(use_up, use_half);
      end else if (after_release) kind = KIND_RESET;
      else if (after_load) kind = KIND_LOAD;
      else kind = mode == MODE_CLIMB ? KIND_CLIMB : (mode == MODE_BOOST ? KIND_BOOST : KIND_TRACK);
    end
  end

  // Asserted between edges: the VAR lines must read code 0 before the next edge.
  realtime last_rise = -1.0, last_assert = -1.0;

  always @(negedge rst_n) begin
    last_assert = $realtime;
    expect_code = 0;
    expect_locked = 1'b0;
    have_dir = 1'b0;
    mode = MODE_CLIMB;
    boosted = 0;
    phase = 0;
    release_edges = 0;
    after_release = 1'b1;
    after_load = 1'b0;
    kind = KIND_RESET;
    #1;
    checks[KIND_RESET]++;
    if (dut.var_line !== thermometer(0) || locked !== 1'b0 || code !== 6'd0) begin
      fails[KIND_RESET]++;
      $display("mismatch: reset asserted at %0t ps, VAR %b locked %b code %b one ps later", last_assert,
               dut.var_line, locked, code);
    end
  end

  // ---- VAR changes only at a rising clock edge or a reset assertion ----
  always @(posedge clk) last_rise = $realtime;

  always @(dut.var_line)
    if (edges > 0) begin
      checks[KIND_OFF_EDGE]++;
      if ($realtime != last_rise && $realtime != last_assert) begin
        fails[KIND_OFF_EDGE]++;
        $display("mismatch: VAR changed at %0t ps, away from a rising edge and a reset assertion", $realtime);
      end
    end

  // ---- code read at random phases ----
  // One read a cycle, anywhere between two falling edges: it must give the position before the rising edge between
  // them or the one after it.
  int phase_seed = 3;
  int phase_read = -2;

  initial forever begin
    @(negedge clk);
    #($dist_uniform(phase_seed, 1, int'(PERIOD_PS) - 2) * 1.0);
    phase_read = from_gray(code);
  end

  // ---- every cycle against the reference ----
  // After a mismatch the reference takes the actual code or flag, so that one slip counts once.
  int held_before = 0;
  int locked_edge = -1;     // the last rise of locked
  bit locked_before = 1'b0;

  always @(negedge clk) begin : compare
    int now, want;
    bit want_up;
    real skew;
    now = code_of(dut.var_line);
    if (edges > 0 && edges <= MAX_EDGES) begin
      actual[edges] = now;
      if (locked === 1'b1 && !locked_before) locked_edge = edges;
      locked_before = locked === 1'b1;

      if (phase_read != -2) begin
        checks[KIND_CODE]++;
        if (phase_read != held_before && phase_read != now) begin
          fails[KIND_CODE]++;
          $display("mismatch: code, cycle before edge %0d: a read between falling edges gave %0d, not %0d or %0d",
                   edges, phase_read, held_before, now);
        end
      end
      held_before = now;
      checks[kind]++;
      if (dut.var_line !== thermometer(expect_code)) begin
        fails[kind]++;
        $display("mismatch: %s, edge %0d (release + %0d): code %0d, expected %0d", kind_name(kind), edges,
                 edges - release_at, now, expect_code);
        if (now >= 0) expect_code = now;
      end

      // locked against the reference's own reversal, in every mode
      checks[KIND_LOCKED]++;
      if (locked !== expect_locked) begin
        fails[KIND_LOCKED]++;
        $display("mismatch: locked, edge %0d (release + %0d, %s): reads %b, expected %b", edges, edges - release_at,
                 kind_name(kind), locked, expect_locked);
        expect_locked = locked;
      end

      // the code pins decode to the thermometer count
      checks[KIND_CODE]++;
      if (from_gray(code) != now || now < 0) begin
        fails[KIND_CODE]++;
        $display("mismatch: code, edge %0d: pins %b decode to %0d, the VAR lines hold %0d", edges, code,
                 from_gray(code), now);
      end

      // the step must follow the arbiter's decision on FB edge m+1 and REF edge m+2, the first pair launched
      // at the code stepped to at edge m = edges - 4
      if (decide) begin
        checks[KIND_TRACK]++;
        if (edges < 5 || t_phi8[edges - 3] < 0.0 || launch_code[edges - 3] != actual[edges - 4] ||
            launch_code[edges - 2] != actual[edges - 4]) begin
          fails[KIND_TRACK]++;
          $display("mismatch: track, edge %0d: the decision's pair was not launched at code %0d", edges,
                   actual[edges - 4]);
        end else begin
          skew = t_phi8[edges - 3] - t_phi0[edges - 2];
          want_up = skew < PD_THRESHOLD_PS;
          want = clamp(actual[edges - 1] + (want_up ? 1 : -1));
          if (now != want) begin
            fails[KIND_TRACK]++;
            $display("mismatch: track, edge %0d: FB - REF = %.1f ps asks for code %0d, the register holds %0d",
                     edges, skew, want, now);
          end
        end
      end
    end
  end

  // ---- plan helpers ----
  // Mid-cycle (5/8 T after rising edge release_at + n): stimulus changes here, clear of both clock edges.
  task automatic mid(input int n);
    while (edges < release_at + n) @(negedge clk);
    if (edges != release_at + n) $fatal(1, "ctrl_tb: the plan asked for edge %0d at edge %0d", release_at + n, edges);
    #(PERIOD_PS / 8.0);
  endtask

  // reset asserted now, released mid-cycle after `held` rising edges
  task automatic restart(input int held);
    rst_n = 1'b0;
    repeat (held) @(posedge clk);
    @(negedge clk);
    #(PERIOD_PS / 8.0);
    rst_n = 1'b1;
    release_at = edges;
  endtask

  // Forced inputs change on falling clock edges, as the phase detector's flops change them. A force follows its
  // right-hand side, so one force on each input serves every held value.
  logic up_value = 1'b0, half_value = 1'b1;
  bit   held = 1'b0;

  task automatic hold_inputs(input bit up_next, input bit half_next);
    up_value = up_next;
    half_value = half_next;
    if (!held) begin
      force dut.u_ctrl.up = up_value;
      force dut.u_ctrl.half = half_value;
    end
    held = 1'b1;
    up_forced = 1'b1;
  endtask

  // up_forced stays set until the plan knows that the synchroniser holds the model's own UP again
  task automatic free_inputs();
    release dut.u_ctrl.up;
    release dut.u_ctrl.half;
    held = 1'b0;
  endtask

  // ---- lock from reset ----
  int  codes_settled = 0;
  real delay_error_ps = 0.0;
  real delay_max_ps = 0.0;

  task automatic judge_lock(input int first_edge, input int last_edge);
    bit seen[0:40];
    real d;
    int c;
    for (int i = 0; i <= NUNITS; i++) seen[i] = 1'b0;
    for (int k = release_at + 1; k <= last_edge; k++) begin
      d = t_phi8[k] - t_phi0[k];
      checks[KIND_LOCK]++;
      if (t_phi8[k] < 0.0) begin
        fails[KIND_LOCK]++;
        $display("mismatch: lock, no PHI8 edge for clock edge %0d", k);
      end else if (d > delay_max_ps) delay_max_ps = d;
    end
    checks[KIND_LOCK]++;
    if (delay_max_ps >= 1.5 * PERIOD_PS) begin
      fails[KIND_LOCK]++;
      $display("mismatch: lock, D reached %.1f ps after reset, near 2T", delay_max_ps);
    end
    checks[KIND_LOCK]++;
    if (mode != MODE_TRACK || boosted != BOOST_STEPS) begin
      fails[KIND_LOCK]++;
      $display("mismatch: lock, the reference is not tracking after a whole boost (mode %0d, %0d boost steps)",
               mode, boosted);
    end
    for (int k = first_edge; k <= last_edge; k++) begin
      d = t_phi8[k] - t_phi0[k];
      c = launch_code[k];
      if ((d - PERIOD_PS) ** 2 > delay_error_ps ** 2) delay_error_ps = d < PERIOD_PS ? PERIOD_PS - d : d - PERIOD_PS;
      checks[KIND_LOCK]++;
      if (d < PERIOD_PS - LOCK_ERROR_PS || d > PERIOD_PS + LOCK_ERROR_PS || c < nearest - 1 || c > nearest + 1) begin
        fails[KIND_LOCK]++;
        $display("mismatch: lock, edge %0d: D = %.1f ps at code %0d (nearest T: code %0d)", k, d, c, nearest);
      end
      if (c >= 0 && c <= NUNITS) seen[c] = 1'b1;
    end
    for (int i = 0; i <= NUNITS; i++) codes_settled += seen[i];
    checks[KIND_LOCK]++;
    if (!seen[nearest]) begin
      fails[KIND_LOCK]++;
      $display("mismatch: lock, code %0d (D nearest T) is not in the window", nearest);
    end
  endtask

  // ---- stored codes and the load rule ----
  int reload_codes[6] = '{23, 24, 31, 32, 39, 40};

  task automatic store_and_reload(input int stored);
    hold_inputs(1'b1, 1'b1);
    restart(2);
    mid(4);
    load = 1'b1;
    load_code = 6'(stored < 0 ? 0 : stored);
    mid(5);
    load = 1'b0;
    mid(6);
    checks[KIND_CODE]++;
    if (stored < 0 || code_of(dut.var_line) != stored || from_gray(code) != stored) begin
      fails[KIND_CODE]++;
      $display("mismatch: code, reload: stored %0d, the register holds %0d and the pins read %0d", stored,
               code_of(dut.var_line), from_gray(code));
    end
  endtask

  task automatic rule_run(input string side, input real target_ps);
    int start, end_code;
    bit met;
    start = code_nearest(target_ps);
    hold_inputs(1'b1, 1'b1);
    restart(2);
    mid(4);
    load = 1'b1;
    load_code = 6'(start);
    free_inputs();
    mid(5);
    load = 1'b0;
    mid(8);
    up_forced = 1'b0;
    mid(5 + RULE_RUN);
    end_code = code_of(dut.var_line);
    met = locked === 1'b1 && locked_edge > release_at + 5 && end_code >= nearest - 1 && end_code <= nearest + 1;
    $display("rule_%s_target_ps = %.1f", side, target_ps);
    $display("rule_%s_code = %0d", side, start);
    $display("rule_%s_delay_ps = %.1f", side, 8.0 * stage_ps(start));
    $display("rule_%s_locked_cycle = %0d", side, locked === 1'b1 ? locked_edge - release_at - 5 : -1);
    $display("rule_%s_end_code = %0d", side, end_code);
    $display("rule_%s_met = %0d", side, met);
  endtask

  // ---- plan ----
  initial begin : plan
    int total_checks, total_fails;

    // lock from reset, the model's own up and half
    #1 rst_n = 1'b0;
    repeat (10) @(posedge clk);
    #(PERIOD_PS / 4.0) rst_n = 1'b1;
    release_at = edges;
    in_lock_run = 1'b1;
    mid(LOCK_RUN + 4);
    in_lock_run = 1'b0;
    judge_lock(release_at + LOCK_RUN - LOCK_WINDOW + 1, release_at + LOCK_RUN);

    // climb to code 40 and stay there: half held 1, up held 0
    hold_inputs(1'b0, 1'b1);
    restart(3);
    mid(6 + STEP_CYCLES * (NUNITS + 4));

    // boost: three climb steps, HALF first 0 for the fourth enabled edge (m = 18), 1 again inside the boost
    restart(2);
    mid(16);
    hold_inputs(1'b0, 1'b0);
    mid(18);
    hold_inputs(1'b0, 1'b1);

    // then tracking down to code 0 and saturation there, then up to 40 and saturation
    mid(62 + STEP_CYCLES * 19);
    hold_inputs(1'b1, 1'b1);
    mid(138 + STEP_CYCLES * 44);

    // boost from code 35 into saturation at 40, then tracking down
    restart(2);
    mid(144);
    hold_inputs(1'b0, 1'b0);
    mid(146);
    hold_inputs(1'b0, 1'b1);
    mid(206);

    // load in the climb, between enabled edges: code 33 at once, the next step 4 edges on and down (tracking)
    restart(2);
    mid(11);
    load = 1'b1;
    load_code = 6'd33;
    mid(12);
    load = 1'b0;
    mid(24);

    // every load code, each loaded alone: above 40 clamps to 40; the count restarts each time, so no step
    for (int v = 0; v < 64; v++) begin
      load = 1'b1;
      load_code = 6'(v);
      mid(25 + 2 * v);
      load = 1'b0;
      mid(26 + 2 * v);
    end
    mid(156);

    // load held for 6 edges, then the first step 4 edges after the last, up held 1
    hold_inputs(1'b1, 1'b1);
    load = 1'b1;
    load_code = 6'd20;
    mid(162);
    load = 1'b0;
    mid(176);

    // load in the boost: tracking at once, so the next step goes down
    hold_inputs(1'b0, 1'b0);
    restart(2);
    mid(15);
    load = 1'b1;
    load_code = 6'd10;
    mid(16);
    load = 1'b0;
    mid(30);

    // load held through reset and its release: the register loads from edge 3 after the release
    load = 1'b1;
    load_code = 6'd25;
    hold_inputs(1'b1, 1'b1);
    restart(2);
    mid(4);
    load = 1'b0;
    mid(16);

    // a short reset pulse while tracking, then the loop on the model's own up and half again
    free_inputs();
    mid(40);
    up_forced = 1'b0;
    rst_n = 1'b0;
    #(PERIOD_PS / 4.0);
    rst_n = 1'b1;
    release_at = edges;
    mid(250);

    // the locked loop's position read from the pins, stored, then loaded back after a reset; then the positions
    // either side of the binary code's widest changes
    store_and_reload(from_gray(code));
    foreach (reload_codes[i]) begin
      mid(7);
      load = 1'b1;
      load_code = 6'(reload_codes[i]);
      mid(8);
      load = 1'b0;
      mid(10);
      store_and_reload(from_gray(code));
    end

    // lock from loaded codes at the load rule's edges: reported, met or not
    rule_run("low", 0.6 * PERIOD_PS);
    rule_run("high", 1.4 * PERIOD_PS);

    total_checks = 0;
    total_fails = 0;
    for (int i = 0; i < KINDS; i++) begin
      $display("%s_checks = %0d", kind_name(i), checks[i]);
      $display("%s_failures = %0d", kind_name(i), fails[i]);
      total_checks += checks[i];
      total_fails += fails[i];
    end
    $display("lock_code = %0d", nearest);
    $display("codes_settled = %0d", codes_settled);
    $display("delay_error_ps = %.1f", delay_error_ps);
    $display("delay_max_ps = %.1f", delay_max_ps);
    $display("lock_cycle = %0d", lock_cycle);
    $display("checks = %0d", total_checks);
    $display("failures = %0d", total_fails);
    $finish;
  end

endmodule
