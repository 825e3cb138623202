// Logic bench around the loop model
`timescale 1ns/1fs

module logic_tb;

  localparam real PERIOD = 20.0;
  localparam real FREF = 50e6;
  localparam real NOMINAL_GAIN = 24.3e-6 * 400e6 / 20.0;
  localparam real LOCK_LIMIT_NS = 80000.0;
  localparam real BAND_GAP_LIMIT_NS = 2e6;
  localparam int BAND_STEP_BUDGET = 32;
  localparam int BUDGET_RENEWAL_CYCLES = 65536;

  localparam logic [3:0] ADDR_CTRL = 4'h0;
  localparam logic [3:0] ADDR_NDIV = 4'h1;
  localparam logic [3:0] ADDR_START_BAND = 4'h2;
  localparam logic [3:0] ADDR_FORCE_BAND = 4'h3;
  localparam logic [3:0] ADDR_FORCE_ICP = 4'h4;
  localparam logic [3:0] ADDR_STATUS = 4'h8;
  localparam logic [3:0] ADDR_DCOUNT_LOW = 4'hB;
  localparam logic [3:0] ADDR_DCOUNT_HIGH = 4'hC;
  localparam logic [3:0] ADDR_STATE = 4'hD;

  localparam logic [3:0] SEARCH = 4'd3;
  localparam logic [3:0] TRIM = 4'd4;
  localparam logic [3:0] RELOCK = 4'd5;
  localparam logic [3:0] LOCKED = 4'd6;
  localparam logic [3:0] FAIL = 4'd7;
  localparam logic [3:0] HOLDOVER = 4'd8;

  // Ports of the logic
  logic        ref_clk = 0;
  logic        rst_n = 0;
  logic        fb_ctrl;
  logic        cmp_hi_ctrl;
  logic        cmp_lo_ctrl;
  logic [3:0]  reg_addr = ADDR_STATE;
  logic [7:0]  reg_wdata = 0;
  logic        reg_we = 0;
  wire  [7:0]  reg_rdata;
  wire  [18:0] band;
  wire  [4:0]  icp;
  wire         cp_en, vforce, div_rstb, out_en, out_rstb, pd;
  wire  [1:0]  vsel;
  wire  [2:0]  nsel;
  wire         locked, search_fail, cal_fail, ref_lost;
  wire         fb_model, cmp_hi_model, cmp_lo_model;

  pewband_ctrl dut (
    .clk_ref (ref_clk), .rst_n (rst_n), .fb (fb_ctrl), .cmp_hi (cmp_hi_ctrl), .cmp_lo (cmp_lo_ctrl),
    .reg_addr (reg_addr), .reg_wdata (reg_wdata), .reg_we (reg_we), .reg_rdata (reg_rdata),
    .band (band), .icp (icp), .cp_en (cp_en), .vforce (vforce), .vsel (vsel), .nsel (nsel),
    .div_rstb (div_rstb), .out_en (out_en), .out_rstb (out_rstb), .pd (pd),
    .locked (locked), .search_fail (search_fail), .cal_fail (cal_fail), .ref_lost (ref_lost)
  );

  loop_model model (
    .ref_clk (ref_clk), .band (band), .icp (icp), .cp_en (cp_en), .vforce (vforce), .vsel (vsel),
    .nsel (nsel), .pd (pd), .div_rstb (div_rstb), .fb (fb_model), .cmp_hi (cmp_hi_model), .cmp_lo (cmp_lo_model)
  );

  // FB and comparators, from the model or from the bench
  logic fb_shifted = 0;
  bit   fb_from_ref = 0;
  real  fb_delay = 0.0;
  bit   comparators_held = 0;

  always @(ref_clk) fb_shifted <= #(fb_delay) ref_clk;
  assign fb_ctrl = fb_from_ref ? (fb_shifted & div_rstb) : fb_model;
  assign cmp_hi_ctrl = comparators_held ? 1'b0 : cmp_hi_model;
  assign cmp_lo_ctrl = comparators_held ? 1'b0 : cmp_lo_model;

  // The late detector's compare as the slow corner times it
  localparam real SLOW_COMPARE_NS = 2.2;
  logic [1:0] sample_rise_late = 0;

  // Delay the sample on its way to the compare only, by transport, and leave last_rise the real sample, whose
  // 1.5 ns path is met. A compare that comes before the delayed sample then reads a gap.
  always @(dut.reference.sample_rise) sample_rise_late <= #(SLOW_COMPARE_NS) dut.reference.sample_rise;

  // Force the compare from a net, because Icarus evaluates a forced expression only once
  bit  slow_compare_on = 0;
  wire seen_fall_slow = sample_rise_late != dut.reference.last_rise;

  always @(slow_compare_on)
    if (slow_compare_on) force dut.reference.seen_fall = seen_fall_slow;
    else release dut.reference.seen_fall;

  // Reference
  bit  ref_stop = 0;
  bit  ref_stop_high = 0;
  bit  ref_stopped = 0;
  int  ref_skip = 0;
  int  ref_glitches = 0;
  int  ref_rises = 0;
  real last_ref_rise = 0.0;

  initial begin
    forever begin
      if (ref_stop) begin
        if (ref_stop_high) begin
          ref_clk = 1;
          last_ref_rise = $realtime;
          ref_rises++;
        end
        ref_stopped = 1;
        wait (!ref_stop);
        ref_stopped = 0;
        if (ref_clk) begin
          ref_clk = 0;
          #(PERIOD / 2);
        end
      end else if (ref_skip > 0) begin
        ref_skip--;
        #(PERIOD);
      end else begin
        ref_clk = 1;
        last_ref_rise = $realtime;
        ref_rises++;
        #(PERIOD / 2);
        ref_clk = 0;
        if (ref_glitches > 0) begin
          repeat (ref_glitches) begin
            #1.0 ref_clk = 1;
            #1.0 ref_clk = 0;
          end
          #(PERIOD / 2 - 2.0 * ref_glitches);
          ref_glitches = 0;
        end else begin
          #(PERIOD / 2);
        end
      end
    end
  end

  // Bookkeeping
  string tables = "tests/cases";
  string corner_loaded = "";
  string case_name = "";
  int    failures = 0;
  int    case_failures = 0;
  int    cases_run = 0;
  int    misses = 0;
  string missed = "";
  real   worst_loss = -1.0;
  real   worst_lock = 0.0;
  string worst_lock_case = "";

  task automatic fail(input string what);
    failures++;
    case_failures++;
    $display("fail %s: %s (at %0.3f us)", case_name, what, $realtime / 1000.0);
    $fflush();
  endtask

  // Monitors
  bit  monitor_on = 0;
  bit  expect_no_output = 0;
  bit  ref_disturbed = 0;
  bit  expect_no_flag = 0;
  bit  pending_up = 0;
  bit  pending_down = 0;
  int  band_previous = 8;
  int  band_steps = 0;
  int  trim_steps = 0;
  int  loss_count = 0;
  real loss_periods = 0.0;
  real case_worst_loss = -1.0;
  real out_en_fall = -1e9;
  real band_change = -1e9;
  real div_rstb_fall = -1e9;
  real nsel_change = -1e9;
  logic [3:0] state_view = 0;
  bit  state_valid = 0;
  bit  out_en_before = 0;
  bit  trim_seen = 0;

  function automatic int band_index(input logic [18:0] code);
    int k, count;
    count = 0;
    for (k = 0; k < 19; k++) count += code[k] ? 1 : 0;
    return count;
  endfunction

  function automatic bit thermometer_ok(input logic [18:0] code);
    int k;
    if (code[18:16] != 0) return 0;
    for (k = 1; k < 16; k++) if (code[k] && !code[k - 1]) return 0;
    return 1;
  endfunction

  always @(posedge cmp_hi_ctrl) pending_up = 1;
  always @(posedge cmp_lo_ctrl) pending_down = 1;

  // Band: only with the pin stopped, by one step in the direction of a fresh trip, frozen while the reference is lost
  always @(band) if (monitor_on) begin : band_watch
    int now_index, delta;
    real lock_point;
    now_index = band_index(band);
    delta = now_index - band_previous;
    if (out_en) fail("band changed while out_en was high");
    if (!out_en && $realtime - out_en_fall < PERIOD - 1e-3) fail("band changed within one reference period of out_en falling");
    if (ref_lost) fail("band changed while ref_lost was high");
    if (!thermometer_ok(band)) fail($sformatf("band %b is not a thermometer code of bands 0 to 16", band));
    if (div_rstb && delta != 1 && delta != -1) begin
      fail($sformatf("band jumped from %0d to %0d while the dividers ran", band_previous, now_index));
    end else if (div_rstb && state_valid && (state_view == TRIM || state_view == RELOCK)) begin
      // A step after the trim's counts must move the lock point back towards the taps
      lock_point = lock_voltage(band_previous, target(2 * (6 + nsel)));
      if (delta == 1 && lock_point <= model.vtb)
        fail($sformatf("trim stepped up from band %0d with its lock point at %0.3f V, inside VTB", band_previous, lock_point));
      if (delta == -1 && lock_point >= model.vta)
        fail($sformatf("trim stepped down from band %0d with its lock point at %0.3f V, inside VTA", band_previous, lock_point));
      trim_steps++;
    end else if (div_rstb) begin
      if (delta == 1 && !pending_up) fail("band stepped up with no CMP_HI trip since the last step");
      if (delta == -1 && !pending_down) fail("band stepped down with no CMP_LO trip since the last step");
      pending_up = 0;
      pending_down = 0;
      band_steps++;
    end else begin
      pending_up = cmp_hi_ctrl;
      pending_down = cmp_lo_ctrl;
    end
    band_previous = now_index;
    band_change = $realtime;
  end

  // Ratio: only while the dividers are held
  always @(nsel) if (monitor_on) begin
    if (div_rstb || $realtime == div_rstb_fall) fail("nsel changed while div_rstb was high");
    nsel_change = $realtime;
  end
  always @(negedge div_rstb) div_rstb_fall = $realtime;
  always @(posedge div_rstb) if (monitor_on && $realtime == nsel_change) fail("div_rstb rose as nsel changed");

  // Pin
  always @(negedge out_en) out_en_fall = $realtime;
  always @(posedge out_en) if (monitor_on) begin
    if (expect_no_output) fail("out_en rose in a case that must keep the output gated");
    if ($realtime == band_change) fail("out_en rose as the band changed");
    if (search_fail || cal_fail) fail("out_en rose with a failure flagged");
  end

  // Reference loss
  always @(posedge ref_lost) if (monitor_on) begin
    if (!ref_disturbed) begin
      fail("ref_lost rose with the reference present");
    end else if (expect_no_flag) begin
      fail("ref_lost rose where the reference watch must stay quiet");
    end else begin
      loss_periods = ($realtime - last_ref_rise) / PERIOD;
      loss_count++;
      $display("loss %s: flagged %0.3f periods after the last REF edge, in state %0d", case_name, loss_periods, state_view);
      if (loss_periods > case_worst_loss) case_worst_loss = loss_periods;
      if (loss_periods > worst_loss) worst_loss = loss_periods;
      if (loss_periods > 4.0) fail($sformatf("ref_lost rose %0.2f periods after the last REF edge", loss_periods));
    end
    #0.001;
    if (cp_en) fail("cp_en still high after ref_lost rose");
  end
  always @(icp) if (monitor_on && ref_lost) fail("icp changed while ref_lost was high");
  always @(posedge cp_en) if (monitor_on && ref_lost) fail("cp_en rose while ref_lost was high");

  // State, read through the parked STATE address one cycle behind, as out_en is
  always @(posedge ref_clk) begin : state_watch
    logic [3:0] address;
    address = reg_addr;
    #1;
    state_valid = address == ADDR_STATE && rst_n;
    if (state_valid) state_view = reg_rdata[3:0];
    if (monitor_on && state_valid) begin
      if (out_en && state_view != LOCKED && state_view != HOLDOVER) fail($sformatf("out_en high in state %0d", state_view));
      if (out_en && !out_en_before && state_view != LOCKED) fail($sformatf("out_en opened in state %0d", state_view));
      if (state_view == FAIL && cp_en) fail("cp_en high in FAIL");
      if (state_view == TRIM) trim_seen = 1;
    end
    if (monitor_on) begin
      if (out_en && (search_fail || cal_fail)) fail("out_en high with a failure flagged");
      if (vforce && vsel == 2'b11) fail("vsel 11 while forcing");
    end
    out_en_before = out_en;
  end

  // Register port

  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1;
    @(negedge ref_clk);
    reg_we = 0;
    reg_addr = ADDR_STATE;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    @(negedge ref_clk);
    data = reg_rdata;
    reg_addr = ADDR_STATE;
  endtask

  // Model queries

  function automatic real target(input int ratio);
    return ratio * FREF;
  endfunction

  function automatic bit band_holds(input int b, input real frequency);
    return model.frequency(b, model.vl) >= frequency && model.frequency(b, model.vh) <= frequency;
  endfunction

  // The band whose frequency at VM lies nearest the target
  function automatic int nearest_band(input real frequency);
    int b, best;
    real error, best_error;
    best = 0;
    best_error = 1e30;
    for (b = 0; b < 17; b++) begin
      error = model.frequency(b, model.vm) - frequency;
      if (error < 0.0) error = -error;
      if (error < best_error) begin
        best_error = error;
        best = b;
      end
    end
    return best;
  endfunction

  // VCTRL at which a band runs at a frequency, by bisection over the supply range
  function automatic real lock_voltage(input int b, input real frequency);
    real low, high, middle;
    int k;
    low = 0.0;
    high = model.vdd;
    for (k = 0; k < 40; k++) begin
      middle = 0.5 * (low + high);
      if (model.frequency(b, middle) > frequency) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // Loop gain at the lock point against the nominal 27.5 uA x 400 MHz/V / 20
  real lock_vctrl, lock_gain;

  task automatic measure_gain(input int ratio);
    real sum, current, slope;
    int k;
    sum = 0.0;
    for (k = 0; k < 50; k++) begin
      #(PERIOD);
      sum += model.vctrl;
    end
    lock_vctrl = sum / 50.0;
    current = 0.5 * (model.pump_current(icp, lock_vctrl, 1) + model.pump_current(icp, lock_vctrl, 0));
    slope = model.kvco(band_index(band), lock_vctrl);
    if (slope < 0.0) slope = -slope;
    lock_gain = current * slope / ratio / NOMINAL_GAIN;
  endtask

  // Case frame

  task automatic load_corner(input string corner);
    if (corner != corner_loaded) begin
      model.load_table({tables, "/model_", corner, ".txt"}, corner);
      if (!model.table_ok) begin
        $display("error: model table refused: %s", model.table_error);
        $fatal(1, "no model table");
      end
      corner_loaded = corner;
    end
  endtask

  task automatic begin_case(input string name, input string corner);
    monitor_on = 0;
    rst_n = 0;
    case_name = name;
    case_failures = 0;
    case_worst_loss = -1.0;
    loss_count = 0;
    expect_no_output = 0;
    ref_disturbed = 0;
    expect_no_flag = 0;
    fb_from_ref = 0;
    comparators_held = 0;
    ref_stop = 0;
    ref_skip = 0;
    ref_glitches = 0;
    reg_addr = ADDR_STATE;
    reg_we = 0;
    model.ring_scale = 1.0;
    for (int b = 0; b < 17; b++) model.band_speed[b] = 1.0;
    model.ring_slope = 1.0;
    model.pump_sign = 1.0;
    model.drift_ns = 0.0;
    model.drift_span = 0.0;
    model.release_delay = -1.0;
    load_corner(corner);
    wait (!ref_stopped);
    #1000;
    model.restart();
    #500;
    model.restart();
    band_previous = band_index(band);
    pending_up = 0;
    pending_down = 0;
    band_steps = 0;
    trim_steps = 0;
    trim_seen = 0;
    out_en_fall = -1e9;
    band_change = -1e9;
    nsel_change = -1e9;
    $display("case %s: start on the %s table", name, corner);
  endtask

  task automatic end_case(input string detail);
    cases_run++;
    if (case_failures == 0) begin
      $display("case %s: pass%s", case_name, detail);
    end else begin
      misses++;
      missed = {missed, " ", case_name};
      $display("case %s: MISS, %0d failed checks%s", case_name, case_failures, detail);
    end
    $fflush();
    monitor_on = 0;
  endtask

  real release_time;

  // Power-on release, then the ratio and start band while the bias starts
  task automatic power_on(input int ratio, input int start_band);
    @(negedge ref_clk);
    rst_n = 1;
    release_time = $realtime;
    monitor_on = 1;
    repeat (4) @(negedge ref_clk);
    write_register(ADDR_NDIV, ratio / 2);
    write_register(ADDR_START_BAND, start_band);
  endtask

  task automatic wait_lock(input real limit_ns, output bit reached);
    real stop;
    stop = $realtime + limit_ns;
    while (!(locked && out_en) && $realtime < stop && !search_fail && !cal_fail) #100;
    reached = locked && out_en;
  endtask

  task automatic wait_failure(input real limit_ns);
    real stop;
    stop = $realtime + limit_ns;
    while (!search_fail && !cal_fail && $realtime < stop) #100;
  endtask

  task automatic wait_state(input logic [3:0] wanted, input real limit_ns, output bit reached);
    real stop;
    stop = $realtime + limit_ns;
    while (!(state_valid && state_view == wanted) && $realtime < stop) #20;
    reached = state_valid && state_view == wanted;
  endtask

  // Lock, then check the band and the trimmed gain
  real lock_us;

  task automatic check_lock(input int ratio, output string detail);
    bit reached;
    int b;
    wait_lock(LOCK_LIMIT_NS, reached);
    detail = "";
    lock_us = -1.0;
    if (!reached) fail("no lock within 80 us");
    if (reached) begin
      lock_us = ($realtime - release_time) / 1000.0;
      b = band_index(band);
      if (!band_holds(b, target(ratio)))
        fail($sformatf("band %0d does not hold %0.0f MHz between VL and VH", b, target(ratio) / 1e6));
      measure_gain(ratio);
      if (lock_gain < 0.55 || lock_gain > 1.7) fail($sformatf("loop gain %0.3f of nominal at icp %0d", lock_gain, icp));
      detail = $sformatf(", locked at %0.2f us, band %0d, icp %0d, gain %0.3f, %0d search and %0d trim steps",
                         lock_us, b, icp, lock_gain, band_steps, trim_steps);
    end
  endtask

  // Cold start from power-on release

  task automatic cold_start(input string corner, input int ratio, input int start_band);
    string detail;
    begin_case($sformatf("cold_%s_n%0d_b%0d", corner, ratio, start_band), corner);
    power_on(ratio, start_band);
    check_lock(ratio, detail);
    if (lock_us > worst_lock) begin
      worst_lock = lock_us;
      worst_lock_case = case_name;
    end
    if (lock_us >= 0.0) begin
      #2000;
      if (!locked || !out_en) fail("lock not held for 2 us");
    end
    end_case(detail);
  endtask

  // Check the registers and the outputs some time after a failed search
  task automatic check_search_failed(input real after_ns);
    logic [7:0] status, state;
    #(after_ns);
    read_register(ADDR_STATUS, status);
    read_register(ADDR_STATE, state);
    if (!status[1]) fail("STATUS.SEARCH_FAIL not set");
    if (state[3:0] != FAIL) fail($sformatf("state %0d after the failed search", state[3:0]));
    if (out_en || cp_en) fail("output or pump on after the failed search");
  endtask

  // Targets outside every band
  task automatic out_of_band(input string name, input int ratio, input real scale);
    real stop;
    begin_case(name, "tt");
    model.ring_scale = scale;
    expect_no_output = 1;
    power_on(ratio, 8);
    wait_failure(LOCK_LIMIT_NS);
    if (!search_fail) fail("search did not report failure");
    if (cal_fail) fail("calibration failure where the search must fail");
    check_search_failed(10000.0);
    end_case($sformatf(", band %0d at failure", band_index(band)));
  endtask

  // A band beside the target that cannot reach it. The target lies between the trim's step threshold and a
  // comparator trip in band b, and the neighbour the trim steps into is slowed or sped up past the target.
  task automatic band_gap(input int ratio, input int b, input bit step_up);
    int gap, steps;
    real spacing, lock_point;
    gap = step_up ? b + 1 : b - 1;
    begin_case($sformatf("band_gap_n%0d_b%0d_%0s", ratio, b, step_up ? "up" : "down"), "tt");
    spacing = model.vtb - model.vta;
    if (step_up) lock_point = 0.5 * (model.vtb + spacing / 8.0 + model.hi_trip);
    else lock_point = 0.5 * (model.vta - spacing / 8.0 + model.lo_trip);
    center_ring(b, ratio, lock_point);
    if (step_up) model.band_speed[gap] = 0.95 * target(ratio) / model.frequency(gap, model.lo_trip);
    else model.band_speed[gap] = 1.05 * target(ratio) / model.frequency(gap, model.hi_trip);
    expect_no_output = 1;

    // Search from the far side of b, so that the search ends in b
    power_on(ratio, step_up ? 0 : 16);
    wait_failure(BAND_GAP_LIMIT_NS);
    steps = band_steps + trim_steps;
    if (!search_fail) fail($sformatf("no search failure after %0d band steps", steps));
    if (cal_fail) fail("calibration failure where the search must fail");
    if (steps > BAND_STEP_BUDGET) fail($sformatf("%0d band steps, over the budget of %0d", steps, BAND_STEP_BUDGET));
    check_search_failed(2000.0);
    end_case($sformatf(", lock point %0.3f V, band %0d at %0.3f of its speed, %0d search and %0d trim steps in %0.1f us",
                       lock_point, gap, model.band_speed[gap], band_steps, trim_steps,
                       ($realtime - release_time) / 1000.0));
  endtask

  // Calibration that cannot succeed: the band is forced to the one nearest the target and the ring is set
  // on target, so that the search locks and the trim sees the slope it is given

  function automatic real count_difference(input int b, input int ratio);
    return 256.0 * (model.frequency(b, model.vta) - model.frequency(b, model.vtb)) / (ratio * FREF);
  endfunction

  // Ring speed that puts the target at a given VCTRL
  task automatic center_ring(input int b, input int ratio, input real v);
    model.ring_scale = 1.0;
    model.ring_scale = target(ratio) / model.frequency(b, v);
  endtask

  task automatic calibration_fail(input string name, input real wanted, input int shape);
    logic [7:0] low, high, status;
    int b, dcount, ratio, k;
    real expected;
    ratio = 20;
    begin_case(name, "tt");
    b = nearest_band(target(ratio));
    case (shape)
      // Flat ring
      0: begin
        model.ring_slope = 0.0;
        center_ring(b, ratio, model.vm);
      end
      // Slope scaled to the wanted count difference
      1: begin
        for (k = 0; k < 6; k++) begin
          center_ring(b, ratio, model.vm);
          model.ring_slope = model.ring_slope * wanted / count_difference(b, ratio);
        end
        center_ring(b, ratio, model.vm);
      end
      // A ring that speeds up with VCTRL, in a loop kept stable by a pump of the opposite polarity
      default: begin
        model.ring_slope = -1.0;
        model.pump_sign = -1.0;
        center_ring(b, ratio, model.vm);
      end
    endcase
    expected = count_difference(b, ratio);
    expect_no_output = 1;
    power_on(ratio, 8);
    write_register(ADDR_FORCE_BAND, b);
    write_register(ADDR_CTRL, 8'h03);
    wait_failure(LOCK_LIMIT_NS);
    if (!cal_fail) fail("calibration did not report failure");
    if (search_fail) fail("search failed before the trim");
    #2000;
    read_register(ADDR_DCOUNT_LOW, low);
    read_register(ADDR_DCOUNT_HIGH, high);
    read_register(ADDR_STATUS, status);
    dcount = $signed({high[1:0], low});
    if (!status[2]) fail("STATUS.CAL_FAIL not set");
    if (out_en || cp_en) fail("output or pump on after the failed calibration");
    if (dcount < expected - 2.0 || dcount > expected + 2.0) fail($sformatf("dcount %0d where the ring gives %0.2f", dcount, expected));
    end_case($sformatf(", band %0d, slope factor %0.4f, dcount %0d for %0.2f", b, model.ring_slope, dcount, expected));
  endtask

  // Reference loss

  // Stop REF, measure the flag, hold a while, restart and count the edges until the flag clears
  task automatic lose_reference(input bit high, input real hold_ns);
    real stop;
    int edges;
    bit flagged;
    logic [18:0] band_then;
    logic [4:0] icp_then;
    ref_disturbed = 1;
    ref_stop_high = high;
    ref_stop = 1;
    wait (ref_stopped);
    band_then = band;
    icp_then = icp;
    stop = $realtime + 1000.0;
    while (!ref_lost && $realtime < stop) #1;
    flagged = ref_lost;
    if (!flagged) fail("ref_lost did not rise within 1 us of the last REF edge");
    #(hold_ns);
    if (band != band_then || icp != icp_then) fail("band or icp moved while the reference was lost");
    edges = ref_rises;
    ref_stop = 0;
    stop = $realtime + 2000.0;
    while (ref_lost && $realtime < stop) #1;
    edges = ref_rises - edges;
    if (flagged) begin
      if (ref_lost) fail("ref_lost did not clear within 2 us of the reference's return");
      if (edges < 8) fail($sformatf("ref_lost cleared after %0d REF edges", edges));
      if (edges > 16) fail($sformatf("ref_lost cleared only after %0d REF edges", edges));
    end
  endtask

  task automatic loss_in_locked(input string corner, input int ratio, input int tries);
    string detail;
    bit reached;
    int k;
    begin_case($sformatf("ref_loss_locked_%s_n%0d", corner, ratio), corner);
    power_on(ratio, 8);
    check_lock(ratio, detail);
    for (k = 0; k < tries && case_failures == 0; k++) begin
      repeat (7 * k + 3) @(posedge ref_clk);
      lose_reference(k % 2, 1000.0);
      wait_lock(LOCK_LIMIT_NS, reached);
      if (!reached) fail("no relock after the reference returned");
    end
    end_case($sformatf("%s, %0d losses, worst %0.2f periods", detail, loss_count, case_worst_loss));
  endtask

  // Lock, hold and lose the reference with the slow corner's compare forced on ref_watch
  task automatic slow_compare(input int ratio);
    string detail;
    bit reached;
    int held, k;
    begin_case($sformatf("ref_slow_compare_n%0d", ratio), "tt");
    slow_compare_on = 1;
    power_on(ratio, 8);
    check_lock(ratio, detail);

    // Hold lock for 1000 reference periods
    held = 0;
    while (case_failures == 0 && held < 1000) begin
      @(posedge ref_clk);
      #2;
      if (!locked || !out_en || ref_lost || state_view != LOCKED) fail($sformatf("lock left after %0d periods", held));
      else held++;
    end

    // Stop REF low, then high
    for (k = 0; k < 2 && case_failures == 0; k++) begin
      lose_reference(k % 2, 1000.0);
      wait_lock(LOCK_LIMIT_NS, reached);
      if (!reached) fail("no relock after the reference returned");
    end
    slow_compare_on = 0;
    end_case($sformatf("%s, held %0d periods, %0d losses, worst %0.2f periods", detail, held, loss_count, case_worst_loss));
  endtask

  task automatic loss_in_trim();
    string detail;
    bit reached;
    int k;
    int offsets [0:7];
    offsets = '{10, 45, 130, 200, 290, 333, 420, 515};
    begin_case("ref_loss_trim", "tt");
    power_on(20, 8);
    for (k = 0; k < 8 && case_failures == 0; k++) begin
      wait_state(TRIM, LOCK_LIMIT_NS, reached);
      if (!reached) fail("TRIM not reached");
      if (reached) begin
        repeat (offsets[k]) @(posedge ref_clk);
        if (state_view == TRIM) lose_reference(k % 2, 500.0);
        else fail($sformatf("trim over before %0d cycles", offsets[k]));
      end
    end
    check_lock(20, detail);
    end_case($sformatf("%s, %0d losses, worst %0.2f periods", detail, loss_count, case_worst_loss));
  endtask

  // In SEARCH the watch is not armed: the logic stalls, then finishes once REF returns
  task automatic loss_in_search();
    string detail;
    bit reached;
    logic [18:0] band_then;
    begin_case("ref_loss_search", "tt");
    power_on(20, 16);
    wait_state(SEARCH, 20000.0, reached);
    if (!reached) fail("SEARCH not reached");
    repeat (60) @(posedge ref_clk);
    ref_disturbed = 1;
    expect_no_flag = 1;
    ref_stop = 1;
    wait (ref_stopped);
    band_then = band;
    #3000;
    if (band != band_then || out_en || ref_lost) fail("logic moved, opened the pin or flagged loss while stalled in SEARCH");
    ref_stop = 0;
    check_lock(20, detail);
    end_case(detail);
  endtask

  // Glitches on a locked loop

  task automatic glitches(input string name, input int kind);
    string detail;
    bit reached;
    int k, band_then;
    begin_case(name, "tt");
    power_on(20, 8);
    check_lock(20, detail);
    band_then = band_index(band);
    ref_disturbed = 1;
    case (kind)
      0: begin
        expect_no_flag = 1;
        for (k = 0; k < 4; k++) begin
          repeat (100) @(posedge ref_clk);
          ref_skip = 1;
        end
      end
      1: begin
        repeat (50) @(posedge ref_clk);
        ref_skip = 3;
        #200;
        if (loss_count != 1) fail("three missing REF edges not flagged as a loss");
      end
      default: begin
        expect_no_flag = 1;
        for (k = 0; k < 3; k++) begin
          repeat (100) @(posedge ref_clk);
          ref_glitches = 3;
        end
      end
    endcase
    #2000;
    wait_lock(LOCK_LIMIT_NS, reached);
    if (!reached) fail("no lock after the glitches");
    if (band_index(band) != band_then) fail("band moved after the glitches");
    end_case(detail);
  endtask

  // Register writes while locked

  task automatic ratio_change();
    string detail, after;
    real written, stop;
    begin_case("ndiv_change_locked", "tt");
    power_on(20, 8);
    check_lock(20, detail);
    written = $realtime;
    write_register(ADDR_NDIV, 6);
    stop = $realtime + 5000.0;
    while (nsel != 0 && $realtime < stop) #20;
    if (nsel != 0) fail("nsel did not take the new ratio");
    if (out_en_fall < written || nsel_change - out_en_fall < 4.0 * PERIOD - 1e-3) fail("out_en did not fall four cycles before nsel changed");
    check_lock(12, after);
    if (nsel != 0) fail("ratio lost after relock");
    end_case({detail, "; after the write", after});
  endtask

  task automatic invalid_ratio();
    string detail;
    logic [7:0] value, status;
    logic [2:0] nsel_then;
    int k;
    int codes [0:3];
    codes = '{5, 11, 15, 0};
    begin_case("ndiv_invalid", "tt");
    power_on(12, 8);
    check_lock(12, detail);
    nsel_then = nsel;
    for (k = 0; k < 4; k++) begin
      write_register(ADDR_NDIV, codes[k]);
      repeat (8) @(posedge ref_clk);
      read_register(ADDR_NDIV, value);
      read_register(ADDR_STATUS, status);
      if (value != 6) fail($sformatf("NDIV reads %0d after writing %0d", value, codes[k]));
      if (!status[4]) fail($sformatf("NDIV_REFUSED not set after writing %0d", codes[k]));
      if (nsel != nsel_then || !locked || !out_en) fail($sformatf("ratio or lock disturbed by writing %0d", codes[k]));
    end
    write_register(ADDR_NDIV, 6);
    repeat (4) @(posedge ref_clk);
    read_register(ADDR_STATUS, status);
    if (status[4]) fail("NDIV_REFUSED not cleared by an accepted write");
    if (!locked || !out_en) fail("lock lost after writing the same ratio");
    end_case(detail);
  endtask

  // A forced band that cannot hold the target, then one that can
  task automatic force_band_write();
    string detail, after;
    int b;
    real written;
    bit reached;
    begin_case("force_band_locked", "tt");
    power_on(12, 8);
    check_lock(12, detail);
    b = band_index(band);
    write_register(ADDR_FORCE_BAND, 0);
    write_register(ADDR_CTRL, 8'h03);
    written = $realtime;
    while (band_index(band) != 0 && $realtime < written + 5000.0) #20;
    if (band_index(band) != 0) fail("forced band 0 not applied");
    if (out_en_fall < written - 2.0 * PERIOD || band_change - out_en_fall < 4.0 * PERIOD - 1e-3) fail("out_en did not fall four cycles before the forced band");
    expect_no_output = 1;
    #20000;
    if (out_en) fail("pin opened in a band that cannot hold the target");
    expect_no_output = 0;
    write_register(ADDR_FORCE_BAND, b);
    check_lock(12, after);
    if (band_index(band) != b) fail("forced band not held");
    end_case({detail, "; forced back", after});
  endtask

  // A ring that speeds up after lock until CMP_HI trips
  // Speed the ring up by 35% over 20 us, until the band steps or 40 us pass
  task automatic drift_to_trip(output int from_band);
    real drift_from;
    from_band = band_index(band);
    drift_from = $realtime;
    model.drift_start_ns = drift_from;
    model.drift_ns = 20000.0;
    model.drift_span = 0.35;
    model.drifting = 1;
    while (band_index(band) == from_band && $realtime < drift_from + 40000.0) #20;
  endtask

  task automatic trip_after_lock();
    string detail, after;
    int b;
    begin_case("trip_after_lock", "tt");
    power_on(20, 8);
    check_lock(20, detail);
    trim_seen = 0;
    drift_to_trip(b);
    if (band_index(band) != b + 1) fail($sformatf("band %0d after the trip, from %0d", band_index(band), b));
    if (out_en || out_en_fall > band_change) fail("out_en did not close before the band step");
    check_lock(20, after);
    if (!trim_seen) fail("no trim between the band step and relock");
    end_case({detail, "; after the trip", after});
  endtask

  // The budget of band steps renewed by a long lock, then counted again from a trip
  task automatic budget_renewal();
    string detail, after;
    int b, spent;
    real step_then;
    begin_case("band_budget_renewed", "tt");
    power_on(20, 16);
    check_lock(20, detail);
    spent = dut.search.steps;
    if (spent != band_steps + trim_steps) fail($sformatf("budget spent %0d after %0d band steps", spent, band_steps + trim_steps));

    // Hold lock past the renewal on a 10 ns model step, which is fine in lock and quicker
    step_then = model.step_ns;
    model.step_next = 10.0;
    repeat (BUDGET_RENEWAL_CYCLES + 100) @(posedge ref_clk);
    model.step_next = step_then;
    repeat (2) @(posedge ref_clk);
    if (!locked || !out_en) fail("lock not held up to the renewal");
    if (dut.search.steps != 0) fail($sformatf("budget spent %0d after the renewal", dut.search.steps));

    // Speed the ring up until CMP_HI trips, then relock
    band_steps = 0;
    trim_steps = 0;
    drift_to_trip(b);
    check_lock(20, after);
    if (dut.search.steps != band_steps + trim_steps)
      fail($sformatf("budget spent %0d after %0d band steps since the renewal", dut.search.steps, band_steps + trim_steps));
    end_case($sformatf("%s, %0d steps spent before the renewal; after the trip%s", detail, spent, after));
  endtask

  // Late comparator release: one step per trip
  task automatic late_release(input string name, input real delay);
    string detail;
    begin_case(name, "tt");
    model.release_delay = delay;
    power_on(20, 16);
    check_lock(20, detail);
    if (band_steps == 0) fail("no band steps in a search from the last band");
    end_case($sformatf("%s, release %0.1f ns", detail, delay * 1e9));
  endtask

  // FB beside REF, search and trim skipped
  task automatic fb_beside_ref(input string name, input real offset_ns);
    bit reached;
    begin_case(name, "tt");
    fb_from_ref = 1;
    fb_delay = offset_ns >= 0.0 ? offset_ns : PERIOD + offset_ns;
    comparators_held = 1;
    power_on(20, 8);
    write_register(ADDR_FORCE_BAND, 3);
    write_register(ADDR_FORCE_ICP, 11);
    write_register(ADDR_CTRL, 8'h07);
    wait_lock(20000.0, reached);
    if (!reached) fail("locked did not rise with FB beside REF");
    end_case("");
  endtask

  // Case list
  string only = "";
  real slowest_release;

  initial begin
    int n, k;
    string corners [0:2];
    int starts [0:2];
    corners = '{"tt", "ss", "ff"};
    starts = '{0, 8, 16};
    void'($value$plusargs("tables=%s", tables));
    void'($value$plusargs("case=%s", only));
    if ($value$plusargs("step_ns=%f", model.step_ns)) $display("model step %0.3f ns", model.step_ns);
    if ($value$plusargs("fb_high=%f", model.fb_high)) $display("FB high for %0.1f ring periods", model.fb_high);

    // Refusal test of the table reader alone
    if ($test$plusargs("table_check")) begin
      string path, corner;
      void'($value$plusargs("table_check=%s", path));
      if (!$value$plusargs("corner=%s", corner)) corner = "tt";
      model.load_table(path, corner);
      if (model.table_ok) $display("table accepted: %s", path);
      else $display("table refused: %s", model.table_error);
      $finish;
    end

    // The slowest release measured at any corner
    slowest_release = 0.0;
    foreach (corners[k]) begin
      load_corner(corners[k]);
      if (model.hi_delay_release > slowest_release) slowest_release = model.hi_delay_release;
      if (model.lo_delay_release > slowest_release) slowest_release = model.lo_delay_release;
    end

    // One cold start, for a look at a single run
    if (only == "one") begin
      string corner;
      int ratio, start;
      if (!$value$plusargs("corner=%s", corner)) corner = "tt";
      if (!$value$plusargs("n=%d", ratio)) ratio = 20;
      if (!$value$plusargs("start=%d", start)) start = 8;
      cold_start(corner, ratio, start);
    end
    if (only == "" || only == "cold") begin
      string pick;
      if (!$value$plusargs("corner=%s", pick)) pick = "";
      foreach (corners[k])
        if (pick == "" || pick == corners[k])
          for (n = 12; n <= 20; n += 2)
            foreach (starts[j]) cold_start(corners[k], n, starts[j]);
    end
    if (only == "" || only == "fail") begin
      out_of_band("out_of_band_fast_n12", 12, 1.6);
      out_of_band("out_of_band_slow_n20", 20, 0.6);
      band_gap(20, 0, 1);
      band_gap(20, 1, 0);
      band_gap(14, 8, 1);
      band_gap(14, 9, 0);
      band_gap(12, 15, 1);
      band_gap(12, 16, 0);
      calibration_fail("cal_flat", 0.0, 0);
      calibration_fail("cal_dcount_0", 0.4, 1);
      calibration_fail("cal_dcount_3", 3.0, 1);
      calibration_fail("cal_dcount_6", 6.0, 1);
      calibration_fail("cal_dcount_10", 10.0, 1);
      calibration_fail("cal_inverted_slope", 0.0, 2);
    end
    if (only == "" || only == "loss") begin
      loss_in_search();
      loss_in_trim();
      loss_in_locked("tt", 20, 4);
      loss_in_locked("ss", 20, 2);
      loss_in_locked("ff", 12, 2);
      slow_compare(20);
      slow_compare(18);
      glitches("ref_missing_single", 0);
      glitches("ref_missing_burst", 1);
      glitches("ref_glitch_burst", 2);
    end
    if (only == "" || only == "writes") begin
      ratio_change();
      invalid_ratio();
      force_band_write();
      trip_after_lock();
      budget_renewal();
    end
    if (only == "" || only == "review") begin
      late_release("late_release_slowest", slowest_release);
      late_release("late_release_double", 2.0 * slowest_release);
      late_release("late_release_fourfold", 4.0 * slowest_release);
      fb_beside_ref("fb_after_ref_15ps", 0.015);
      fb_beside_ref("fb_before_ref_15ps", -0.015);
    end

    $display("bench done: %0d cases, %0d missed%s", cases_run, misses, missed);
    $display("result failures %0d", failures);
    if (worst_loss >= 0.0) $display("result ref_loss_periods %0.3f", worst_loss);
    $display("result lock_us_worst %0.2f in %s", worst_lock, worst_lock_case);
    $finish;
  end

endmodule
