// ==== dll_ctrl.sv: bang-bang controller of the bittap delay line ====

module dll_ctrl (
    input  logic        clk,        // CKC, 250 MHz
    input  logic        rst_n,      // asynchronous assert, synchronous release
    input  logic        up,         // 1 = line short, add delay
    input  logic        half,       // 1 while D mod T < T/2
    input  logic        load,       // clk's own domain
    input  logic [5:0]  load_code,  // clamped to 40
    output logic [39:0] var_line,   // 1 = unit off
    output logic        locked,
    output logic [5:0]  code        // Gray code of the position
);

  localparam int unsigned UNITS       = 40;
  localparam int unsigned GROUPS      = 4;
  localparam int unsigned GROUP_SIZE  = UNITS / GROUPS;
  localparam int unsigned BOOST_STEPS = 12;

  // ---- reset synchroniser ----
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end
  assign reset_n = reset_sync[1];

  // ---- input synchronisers ----
  // half_sync resets to 1, so nothing can end the climb before the first real sample.
  logic up_sync, half_sync;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      up_sync   <= 1'b0;
      half_sync <= 1'b1;
    end else begin
      up_sync   <= up;
      half_sync <= half;
    end
  end

  // ---- step counter ----
  // Restarts at reset release and at a load, so a step at edge m is followed by steps at m + 4, m + 8 and so on.
  // The pair launched after the VAR lines settle is decided at REF edge m + 2, taken by up_sync at m + 3 and
  // used at m + 4: two cycles from decision to step (DR-4).
  logic [1:0] count;
  logic       step_en;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)  count <= 2'd0;
    else if (load) count <= 2'd0;
    else           count <= count + 2'd1;
  end
  assign step_en = (count == 2'd3);

  // ---- mode ----
  // After reset the line climbs while HALF reads 1. The first HALF = 0 starts twelve up-steps (the boost), which
  // carry D past the zone above T/2 where a 45 % clock duty keeps the hold latch open and UP at 0; then the
  // register tracks UP (DR-2). A load goes straight to tracking.
  typedef enum logic [1:0] {
    CLIMB = 2'd0,
    BOOST = 2'd1,
    TRACK = 2'd2
  } mode_t;

  mode_t      mode, mode_next;
  logic [3:0] boost_left, boost_left_next;
  logic       dir_up;

  always_comb begin
    mode_next       = mode;
    boost_left_next = boost_left;
    dir_up          = 1'b1;
    case (mode)
      CLIMB:
        if (!half_sync) begin
          mode_next       = BOOST;
          boost_left_next = 4'(BOOST_STEPS - 1);
        end
      BOOST: begin
        boost_left_next = boost_left - 4'd1;
        if (boost_left == 4'd1) mode_next = TRACK;
      end
      TRACK:   dir_up = up_sync;
      default: mode_next = TRACK;
    endcase
  end

  // ---- register groups ----
  // on_q[k] = 1 while unit k is on: code n has units 0 .. n-1 on. A step up sets flop n, a step down clears flop
  // n - 1, so only the group holding that flop is clocked. At a group's edge the code alone can't tell which
  // group steps, hence the direction in each group's enable. At 40 up, or at 0 down, no group is enabled and the
  // register saturates.
  logic [UNITS-1:0]  on_q, on_load, shift_up, shift_down;
  logic [GROUPS-1:0] group_en, group_clk, select_up;
  logic [5:0]        load_code_clamped;

  assign load_code_clamped = (load_code > 6'(UNITS)) ? 6'(UNITS) : load_code;
  always_comb
    for (int k = 0; k < UNITS; k++) on_load[k] = (6'(k) < load_code_clamped);

  // on_q with an on unit below unit 0 and an off one above unit 39
  logic [UNITS+1:0] on_bounded;
  assign on_bounded = {1'b0, on_q, 1'b1};

  assign shift_up   = {on_q[UNITS-2:0], 1'b1};
  assign shift_down = {1'b0, on_q[UNITS-1:1]};

  for (genvar g = 0; g < GROUPS; g++) begin : group
    localparam int unsigned LOW  = g * GROUP_SIZE;
    localparam int unsigned HIGH = LOW + GROUP_SIZE - 1;

    logic [GROUP_SIZE-1:0] units_q;
    logic                  next_set, last_set;

    assign next_set = on_bounded[LOW] && !on_bounded[HIGH+1];
    assign last_set = on_bounded[LOW+1] && !on_bounded[HIGH+2];

    assign group_en[g] = load || (step_en && (dir_up ? next_set : last_set));

    // The direction select is held low in a group that can't step, so a turn of UP reaches only the group about
    // to step, and it leaves out step_en, which would move it twice a step.
    assign select_up[g] = dir_up && (next_set || last_set);

    clock_gate u_gate (
        .clk      (clk),
        .enable   (group_en[g]),
        .gated_clk(group_clk[g])
    );

    always_ff @(posedge group_clk[g] or negedge reset_n) begin
      if (!reset_n)          units_q <= '0;
      else if (load)         units_q <= on_load[HIGH:LOW];
      else if (select_up[g]) units_q <= shift_up[HIGH:LOW];
      else                   units_q <= shift_down[HIGH:LOW];
    end
    assign on_q[HIGH:LOW] = units_q;
  end

  assign var_line = ~on_q;

  // ---- mode, boost and lock flags ----
  // Clocked on steps until lock, then gated off. locked rises at the first reversal among the tracking steps, the
  // lock bench's own event; reset and load clear it.
  logic state_clk, have_dir, last_up;

  clock_gate u_state_gate (
      .clk      (clk),
      .enable   (load || (step_en && !locked)),
      .gated_clk(state_clk)
  );

  always_ff @(posedge state_clk or negedge reset_n) begin
    if (!reset_n) begin
      mode       <= CLIMB;
      boost_left <= 4'd0;
      have_dir   <= 1'b0;
      last_up    <= 1'b0;
      locked     <= 1'b0;
    end else if (load) begin
      mode       <= TRACK;
      boost_left <= 4'd0;
      have_dir   <= 1'b0;
      last_up    <= 1'b0;
      locked     <= 1'b0;
    end else begin
      mode       <= mode_next;
      boost_left <= boost_left_next;
      if (mode == TRACK) begin
        have_dir <= 1'b1;
        last_up  <= dir_up;
        locked   <= have_dir && (dir_up != last_up);
      end
    end
  end

  // ---- position in Gray code ----
  // Bit b is high while n mod 2^(b+2) lies in (2^b - 1, 3 x 2^b - 1]: on a thermometer, one AND a span and an OR
  // of the spans. No flop feeds two spans of a bit, so a step turns one term and one bit, with no glitch, and a
  // read at any moment gives the old or the new position.
  function automatic logic [5:0] gray(input logic [UNITS-1:0] on);
    logic [127:0] padded;
    padded = 128'(on);
    gray = '0;
    for (int b = 0; b < 6; b++)
      for (int m = 0; m < UNITS; m++)
        if (m % (4 << b) == (1 << b) - 1) gray[b] = gray[b] | (padded[m] & !padded[m+(2<<b)]);
  endfunction

  assign code = gray(on_q);

endmodule
