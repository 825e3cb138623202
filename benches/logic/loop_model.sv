// Loop model for the logic bench
`timescale 1ns/1fs

module loop_model (
  input  logic        ref_clk,
  input  logic [18:0] band,
  input  logic [4:0]  icp,
  input  logic        cp_en,
  input  logic        vforce,
  input  logic [1:0]  vsel,
  input  logic [2:0]  nsel,
  input  logic        pd,
  input  logic        div_rstb,
  output logic        fb,
  output logic        cmp_hi,
  output logic        cmp_lo
);

  localparam int MAX_POINTS = 32;
  localparam int MAX_ROWS = 32;
  localparam int BANDS = 17;

  // divc holds FB high for three CK2 cycles, six ring periods
  localparam int FB_HIGH_RING_PERIODS = 6;

  // Table
  string corner;
  real vdd, temp;
  real vl, vta, vm, vtb, vh;
  real hi_trip, hi_release, hi_delay_trip, hi_delay_release;
  real lo_trip, lo_release, lo_delay_trip, lo_delay_release;
  real res, c1, c2, tau, reset_pulse;
  int  pump_points, pump_rows;
  real pump_v [0:MAX_POINTS-1];
  int  pump_code [0:MAX_ROWS-1];
  real pump_up [0:MAX_ROWS-1][0:MAX_POINTS-1];
  real pump_dn [0:MAX_ROWS-1][0:MAX_POINTS-1];
  int  ring_points;
  real ring_v [0:MAX_POINTS-1];
  real ring_f [0:BANDS-1][0:MAX_POINTS-1];
  int  ring_count [0:BANDS-1];
  real fit_vmin [0:BANDS-1];
  real fit_vmax [0:BANDS-1];
  real fit_t0 [0:BANDS-1];
  real fit_t1 [0:BANDS-1];
  real fit_t2 [0:BANDS-1];
  bit  fit_seen [0:BANDS-1];
  bit  table_ok = 0;
  string table_error;

  // Test knobs
  real ring_scale = 1.0;
  real band_speed [0:BANDS-1];
  real ring_slope = 1.0;
  real pump_sign = 1.0;
  real drift_start_ns = 0.0;
  real drift_ns = 0.0;
  real drift_span = 0.0;
  real release_delay = -1.0;
  real fb_high = FB_HIGH_RING_PERIODS;

  // State
  real step_ns = 2.0;
  real vctrl = 0.0;
  real vint = 0.0;
  real phase = 0.0;
  real up_time = 0.0;
  real dn_time = 0.0;
  real last_account = 0.0;
  logic up = 0;
  logic dn = 0;
  logic pump_live = 0;
  logic fb_raw = 0;
  logic hi_state = 0;
  logic lo_state = 0;
  logic cmp_hi_raw = 0;
  logic cmp_lo_raw = 0;
  real free_phi0, free_phi1, free_phi2, free_phi3, free_psi0, free_psi2;
  real force_phi0, force_phi1, force_phi2, force_phi3, force_psi0, force_psi1, force_psi2, force_psi3;
  real force_gain;

  assign fb = fb_raw & div_rstb;
  assign cmp_hi = cmp_hi_raw & ~pd;
  assign cmp_lo = cmp_lo_raw & ~pd;

  // Table reader

  string tokens [0:79];
  int token_count;

  task automatic split_line(input string text);
    int i, start;
    token_count = 0;
    start = -1;
    for (i = 0; i <= text.len(); i++) begin
      if (i == text.len() || text[i] == 8'd35 || text[i] == 8'd32 || text[i] == 8'd9 ||
          text[i] == 8'd10 || text[i] == 8'd13) begin
        if (start >= 0 && token_count < 80) begin
          tokens[token_count] = text.substr(start, i - 1);
          token_count++;
        end
        start = -1;
        if (i < text.len() && text[i] == 8'd35) break;
      end else if (start < 0) begin
        start = i;
      end
    end
  endtask

  // Accept only a plain decimal or exponent number, so that nan, inf or a cut token is refused.
  function automatic bit is_number(input string text);
    int i, digits, exponent_digits;
    byte c;
    i = 0;
    digits = 0;
    if (text.len() == 0) return 0;
    c = text[0];
    if (c == 8'd43 || c == 8'd45) i++;
    while (i < text.len() && text[i] >= 8'd48 && text[i] <= 8'd57) begin i++; digits++; end
    if (i < text.len() && text[i] == 8'd46) begin
      i++;
      while (i < text.len() && text[i] >= 8'd48 && text[i] <= 8'd57) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == 8'd101 || text[i] == 8'd69)) begin
      i++;
      if (i < text.len() && (text[i] == 8'd43 || text[i] == 8'd45)) i++;
      exponent_digits = 0;
      while (i < text.len() && text[i] >= 8'd48 && text[i] <= 8'd57) begin i++; exponent_digits++; end
      if (exponent_digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_integer(input string text);
    int i;
    if (text.len() == 0) return 0;
    for (i = 0; i < text.len(); i++)
      if (text[i] < 8'd48 || text[i] > 8'd57) return 0;
    return 1;
  endfunction

  // Icarus fails on a string method called on an array element, so each token is copied first.
  function automatic real number_at(input int index);
    string text;
    text = tokens[index];
    return text.atoreal();
  endfunction

  function automatic int integer_at(input int index);
    string text;
    text = tokens[index];
    return text.atoi();
  endfunction

  task automatic refuse(input string where, input string why);
    if (table_error.len() == 0) table_error = {where, ": ", why};
  endtask

  // Read a table; table_ok stays 0 and table_error says why when anything is missing or malformed.
  task load_table(input string path, input string expected_corner);
    int fd, line_number, i, k, row, status;
    string text, where, key;
    bit seen_corner, seen_vdd, seen_temp, seen_ladder, seen_hi, seen_lo, seen_filter, seen_force, seen_pfd;
    bit seen_pump_v, seen_ring_v, seen_force_offset, seen_ring_gates, seen_rest, seen_lock_charge;
    bit delay_seen [0:31];
    int pump_row_points [0:MAX_ROWS-1];

    table_ok = 0;
    table_error = "";
    seen_corner = 0; seen_vdd = 0; seen_temp = 0; seen_ladder = 0; seen_hi = 0; seen_lo = 0;
    seen_filter = 0; seen_force = 0; seen_force_offset = 0; seen_ring_gates = 0; seen_rest = 0; seen_pfd = 0;
    seen_pump_v = 0; seen_lock_charge = 0;
    seen_ring_v = 0;
    pump_rows = 0;
    for (i = 0; i < 32; i++) delay_seen[i] = 0;
    pump_points = 0;
    ring_points = 0;
    for (i = 0; i < BANDS; i++) begin
      ring_count[i] = 0;
      fit_seen[i] = 0;
    end

    fd = $fopen(path, "r");
    if (fd == 0) begin
      refuse(path, "cannot be opened");
      return;
    end

    line_number = 0;
    while (!$feof(fd) && table_error.len() == 0) begin
      text = "";
      status = $fgets(text, fd);
      if (status == 0) break;
      line_number++;
      where = $sformatf("%s line %0d", path, line_number);
      split_line(text);
      if (token_count == 0) continue;
      if (token_count >= 80) begin
        refuse(where, "too many values");
        break;
      end
      key = tokens[0];

      // Numbers are checked once for every record but the corner name and the comparator side
      for (i = 1; i < token_count; i++) begin
        if (key == "corner") break;
        if ((key == "comparator" && i == 1) || (key == "pump" && (i == 2 || tokens[i] == "dn"))) continue;
        if (!is_number(tokens[i])) refuse(where, $sformatf("'%s' is not a number", tokens[i]));
      end
      if (table_error.len() != 0) break;

      if (key == "corner") begin
        if (token_count != 2) refuse(where, "corner takes one name");
        else if (seen_corner) refuse(where, "second corner record");
        else begin
          corner = tokens[1];
          seen_corner = 1;
        end
      end else if (key == "vdd") begin
        if (token_count != 2 || seen_vdd) refuse(where, "vdd takes one value, once");
        else begin vdd = number_at(1); seen_vdd = 1; end
      end else if (key == "temp") begin
        if (token_count != 2 || seen_temp) refuse(where, "temp takes one value, once");
        else begin temp = number_at(1); seen_temp = 1; end
      end else if (key == "ladder") begin
        if (token_count != 6 || seen_ladder) refuse(where, "ladder takes five values, once");
        else begin
          vl = number_at(1); vta = number_at(2); vm = number_at(3); vtb = number_at(4); vh = number_at(5);
          seen_ladder = 1;
        end
      end else if (key == "comparator") begin
        if (token_count != 6) refuse(where, "comparator takes a side and four values");
        else if (tokens[1] == "hi" && !seen_hi) begin
          hi_trip = number_at(2); hi_release = number_at(3);
          hi_delay_trip = number_at(4); hi_delay_release = number_at(5);
          seen_hi = 1;
        end else if (tokens[1] == "lo" && !seen_lo) begin
          lo_trip = number_at(2); lo_release = number_at(3);
          lo_delay_trip = number_at(4); lo_delay_release = number_at(5);
          seen_lo = 1;
        end else refuse(where, "comparator side must be hi or lo, each once");
      end else if (key == "filter") begin
        if (token_count != 4 || seen_filter) refuse(where, "filter takes three values, once");
        else begin res = number_at(1); c1 = number_at(2); c2 = number_at(3); seen_filter = 1; end
      end else if (key == "force") begin
        if (token_count != 2 || seen_force) refuse(where, "force takes one value, once");
        else begin tau = number_at(1); seen_force = 1; end
      end else if (key == "ring_gates") begin
        // Checked, not applied: this model's VCTRL carries C2 alone
        if (token_count != 2 || seen_ring_gates) refuse(where, "ring_gates takes one value, once");
        else if (!(number_at(1) > 0.0 && number_at(1) < 1e-10)) refuse(where, "ring_gates out of range");
        else seen_ring_gates = 1;
      end else if (key == "rest") begin
        // Checked, not applied: this model starts every case with VINT and VCTRL at 0 V
        if (token_count != 2 || seen_rest) refuse(where, "rest takes one value, once");
        else if (!(number_at(1) >= 0.0 && number_at(1) <= 2.0)) refuse(where, "rest out of range");
        else seen_rest = 1;
      end else if (key == "force_offset") begin
        // Checked, not applied: this model forces VINT to the tap itself
        if (token_count != 4 || seen_force_offset) refuse(where, "force_offset takes three values, once");
        else begin
          for (i = 1; i < 4; i++)
            if (!(number_at(i) >= -0.03 && number_at(i) <= 0.03)) refuse(where, "forced end offset out of range");
          seen_force_offset = 1;
        end
      end else if (key == "pfd") begin
        if (token_count != 2 || seen_pfd) refuse(where, "pfd takes one value, once");
        else begin reset_pulse = number_at(1); seen_pfd = 1; end
      end else if (key == "pump_vctrl") begin
        if (token_count < 3 || token_count - 1 > MAX_POINTS || seen_pump_v)
          refuse(where, "pump_vctrl takes 2 to 32 values, once");
        else begin
          pump_points = token_count - 1;
          for (i = 0; i < pump_points; i++) pump_v[i] = number_at(i + 1);
          seen_pump_v = 1;
        end
      end else if (key == "pump") begin
        k = (token_count - 4) / 2;
        if (pump_rows >= MAX_ROWS) refuse(where, "too many pump rows");
        else if (token_count < 8 || (token_count - 4) % 2 != 0 || !is_integer(tokens[1]) ||
                 tokens[2] != "up" || tokens[3 + k] != "dn")
          refuse(where, "pump takes CODE up I1..Ik dn I1..Ik");
        else begin
          row = pump_rows;
          pump_code[row] = integer_at(1);
          pump_row_points[row] = k;
          for (i = 0; i < k && i < MAX_POINTS; i++) begin
            pump_up[row][i] = number_at(3 + i);
            pump_dn[row][i] = number_at(4 + k + i);
          end
          if (k > MAX_POINTS) refuse(where, "too many pump values");
          pump_rows++;
        end
      end else if (key == "pump_delay") begin
        // Checked, not applied: this model's pump starts as soon as CP_EN rises
        if (token_count != 4 || !is_integer(tokens[1])) refuse(where, "pump_delay takes a code and two values");
        else if (integer_at(1) < 1 || integer_at(1) > 31) refuse(where, "pump_delay code outside 1 to 31");
        else if (!(number_at(2) >= 0.0 && number_at(2) <= 1e-6 && number_at(3) >= 0.0 && number_at(3) <= 1e-6))
          refuse(where, "pump delay out of range");
        else delay_seen[integer_at(1)] = 1;
      end else if (key == "lock_charge") begin
        // Checked, not applied: this model's pump puts no charge into VCTRL beyond its pulses
        if (token_count < 8 || (token_count - 2) % 2 != 0 || !is_integer(tokens[1]) || seen_lock_charge)
          refuse(where, "lock_charge takes a code and three or more voltage and charge pairs, once");
        else if (integer_at(1) < 1 || integer_at(1) > 31) refuse(where, "lock_charge code outside 1 to 31");
        else begin
          for (i = 3; i < token_count; i += 2)
            if (!(number_at(i) >= -1e-13 && number_at(i) <= 1e-13)) refuse(where, "lock charge out of range");
          seen_lock_charge = 1;
        end
      end else if (key == "ring_vctrl") begin
        if (token_count < 3 || token_count - 1 > MAX_POINTS || seen_ring_v)
          refuse(where, "ring_vctrl takes 2 to 32 values, once");
        else begin
          ring_points = token_count - 1;
          for (i = 0; i < ring_points; i++) ring_v[i] = number_at(i + 1);
          seen_ring_v = 1;
        end
      end else if (key == "ring") begin
        if (token_count < 3 || !is_integer(tokens[1]) || integer_at(1) >= BANDS)
          refuse(where, "ring takes a band 0 to 16 and its frequencies");
        else if (ring_count[integer_at(1)] != 0) refuse(where, "second ring record for this band");
        else if (token_count - 2 > MAX_POINTS) refuse(where, "too many ring values");
        else begin
          row = integer_at(1);
          ring_count[row] = token_count - 2;
          for (i = 0; i < token_count - 2; i++) ring_f[row][i] = number_at(i + 2);
        end
      end else if (key == "ring_fit") begin
        if (token_count != 7 || !is_integer(tokens[1]) || integer_at(1) >= BANDS)
          refuse(where, "ring_fit takes a band 0 to 16 and five values");
        else if (fit_seen[integer_at(1)]) refuse(where, "second ring_fit record for this band");
        else begin
          row = integer_at(1);
          fit_vmin[row] = number_at(2); fit_vmax[row] = number_at(3);
          fit_t0[row] = number_at(4); fit_t1[row] = number_at(5); fit_t2[row] = number_at(6);
          fit_seen[row] = 1;
        end
      end else begin
        refuse(where, $sformatf("unknown record '%s'", key));
      end
    end
    $fclose(fd);
    if (table_error.len() != 0) return;

    // Every record present and consistent
    where = path;
    if (!seen_corner) refuse(where, "no corner record");
    else if (corner != expected_corner) refuse(where, $sformatf("corner %s where %s was expected", corner, expected_corner));
    if (!seen_vdd) refuse(where, "no vdd record");
    if (!seen_temp) refuse(where, "no temp record");
    if (!seen_ladder) refuse(where, "no ladder record");
    if (!seen_hi || !seen_lo) refuse(where, "a comparator record is missing");
    if (!seen_filter) refuse(where, "no filter record");
    if (!seen_force) refuse(where, "no force record");
    if (!seen_force_offset) refuse(where, "no force_offset record");
    if (!seen_ring_gates) refuse(where, "no ring_gates record");
    if (!seen_rest) refuse(where, "no rest record");
    if (!seen_pfd) refuse(where, "no pfd record");
    if (!seen_lock_charge) refuse(where, "no lock_charge record");
    if (!seen_pump_v) refuse(where, "no pump_vctrl record");
    if (pump_rows == 0) refuse(where, "no pump record");
    if (!seen_ring_v) refuse(where, "no ring_vctrl record");
    if (table_error.len() != 0) return;

    if (!(vdd > 1.0 && vdd < 2.5)) refuse(where, "vdd out of range");
    if (!(vl > 0.0 && vl < vta && vta < vm && vm < vtb && vtb < vh && vh < vdd)) refuse(where, "ladder taps out of order");
    if (!(hi_release < hi_trip && lo_release > lo_trip)) refuse(where, "comparator hysteresis on the wrong side");
    if (!(hi_delay_trip > 0.0 && hi_delay_release > 0.0 && lo_delay_trip > 0.0 && lo_delay_release > 0.0 &&
          hi_delay_release < 1e-6 && lo_delay_release < 1e-6 && hi_delay_trip < 1e-6 && lo_delay_trip < 1e-6))
      refuse(where, "comparator delays out of range");
    if (!(res > 0.0 && c1 > 0.0 && c2 > 0.0 && tau > 0.0 && tau < 1e-6)) refuse(where, "filter or force out of range");
    if (!(reset_pulse > 0.0 && reset_pulse < 5e-9)) refuse(where, "pfd reset pulse out of range");
    for (i = 1; i < pump_points; i++)
      if (!(pump_v[i] > pump_v[i - 1])) refuse(where, "pump_vctrl not rising");
    for (row = 0; row < pump_rows; row++) begin
      if (pump_row_points[row] != pump_points) refuse(where, $sformatf("pump %0d has %0d points, pump_vctrl %0d", pump_code[row], pump_row_points[row], pump_points));
      if (row > 0 && pump_code[row] <= pump_code[row - 1]) refuse(where, "pump codes not rising");
      if (pump_code[row] < 1 || pump_code[row] > 31) refuse(where, "pump code outside 1 to 31");
      for (i = 0; i < pump_points && i < pump_row_points[row]; i++)
        if (!(pump_up[row][i] > 0.0 && pump_dn[row][i] > 0.0 && pump_up[row][i] < 1e-3 && pump_dn[row][i] < 1e-3))
          refuse(where, "pump current out of range");
    end
    if (pump_code[pump_rows - 1] != 31) refuse(where, "no pump row at code 31");
    if (!delay_seen[pump_code[0]] || !delay_seen[pump_code[pump_rows - 1]])
      refuse(where, "no pump_delay record at the lowest or highest pump code");
    for (i = 1; i < ring_points; i++)
      if (!(ring_v[i] > ring_v[i - 1])) refuse(where, "ring_vctrl not rising");
    for (row = 0; row < BANDS; row++) begin
      if (ring_count[row] == 0) refuse(where, $sformatf("no ring record for band %0d", row));
      else if (ring_count[row] != ring_points) refuse(where, $sformatf("ring %0d has %0d values, ring_vctrl %0d", row, ring_count[row], ring_points));
      if (!fit_seen[row]) refuse(where, $sformatf("no ring_fit record for band %0d", row));
    end
    if (table_error.len() != 0) return;

    // The fit must hold the measured points it was fitted to
    for (row = 0; row < BANDS; row++) begin
      if (!(fit_vmax[row] > fit_vmin[row] && fit_fixed_period(row, fit_vmin[row]) > 0.0 &&
            fit_fixed_period(row, fit_vmax[row]) > 0.0))
        refuse(where, $sformatf("ring_fit %0d has no positive period over its range", row));
      for (i = 0; i < ring_points; i++) begin
        if (!(ring_f[row][i] > 1e6 && ring_f[row][i] < 1e11)) refuse(where, "ring frequency out of range");
        else if (ring_v[i] >= fit_vmin[row] && ring_v[i] <= fit_vmax[row] &&
                 abs_real(1.0 / fit_fixed_period(row, ring_v[i]) / ring_f[row][i] - 1.0) > 0.05)
          refuse(where, $sformatf("ring_fit %0d misses its measured point at %g V by over 5%%", row, ring_v[i]));
      end
    end
    if (table_error.len() != 0) return;

    prepare_filter();
    table_ok = 1;
  endtask

  function automatic real abs_real(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // Ring

  function automatic real fit_fixed_period(input int b, input real v);
    real x;
    x = v - vm;
    return fit_t0[b] + fit_t1[b] * x + fit_t2[b] * x * x;
  endfunction

  // Period from the fit, linear beyond its range, with the test knob applied to its slope.
  function automatic real period(input int b, input real v);
    real bound, x, t, slope;
    if (v < fit_vmin[b]) bound = fit_vmin[b];
    else if (v > fit_vmax[b]) bound = fit_vmax[b];
    else bound = v;
    x = bound - vm;
    t = fit_t1[b] * x + fit_t2[b] * x * x;
    slope = fit_t1[b] + 2.0 * fit_t2[b] * x;
    t = fit_t0[b] + ring_slope * (t + slope * (v - bound));
    return t < 20e-12 ? 20e-12 : t;
  endfunction

  function automatic real drift_factor(input real now_ns);
    real share;
    if (drift_ns <= 0.0 || now_ns <= drift_start_ns) return 1.0;
    share = (now_ns - drift_start_ns) / drift_ns;
    return 1.0 + drift_span * (share > 1.0 ? 1.0 : share);
  endfunction

  function automatic real frequency(input int b, input real v);
    return ring_scale * band_speed[b] * drift_factor($realtime) / period(b, v);
  endfunction

  function automatic real kvco(input int b, input real v);
    return (frequency(b, v + 1e-3) - frequency(b, v - 1e-3)) / 2e-3;
  endfunction

  function automatic int band_index(input logic [18:0] code);
    int k, count;
    count = 0;
    for (k = 0; k < 16; k++) count += code[k] ? 1 : 0;
    return count;
  endfunction

  function automatic int divide_ratio(input logic [2:0] code);
    return 2 * (6 + code);
  endfunction

  // Pump

  // Magnitude of the UP (sink) or DN (source) current at a code and VCTRL, linear between measured codes
  function automatic real pump_current(input int code, input real v, input bit is_up);
    int row;
    real low, high, share;
    if (code <= 0) return 0.0;
    row = 0;
    while (row < pump_rows - 1 && pump_code[row] < code) row++;
    high = pump_point(row, v, is_up);
    if (pump_code[row] == code) return high;
    if (row == 0) return high * code / pump_code[0];
    low = pump_point(row - 1, v, is_up);
    share = real'(code - pump_code[row - 1]) / (pump_code[row] - pump_code[row - 1]);
    return low + share * (high - low);
  endfunction

  function automatic real pump_point(input int row, input real v, input bit is_up);
    int i;
    real share, a, b;
    if (v <= pump_v[0]) return is_up ? pump_up[row][0] : pump_dn[row][0];
    if (v >= pump_v[pump_points - 1])
      return is_up ? pump_up[row][pump_points - 1] : pump_dn[row][pump_points - 1];
    i = 1;
    while (pump_v[i] < v) i++;
    share = (v - pump_v[i - 1]) / (pump_v[i] - pump_v[i - 1]);
    a = is_up ? pump_up[row][i - 1] : pump_dn[row][i - 1];
    b = is_up ? pump_up[row][i] : pump_dn[row][i];
    return a + share * (b - a);
  endfunction

  // Filter

  // Exact discrete steps of C2 on VCTRL, R to VINT, C1 on VINT, and the force buffer as a conductance to the tap.
  task automatic prepare_filter();
    int forcing, k;
    real dt, g, a [0:3], term [0:3], next [0:3], phi [0:3], psi [0:3];
    dt = step_ns * 1e-9;
    for (forcing = 0; forcing < 2; forcing++) begin
      g = forcing ? (c1 + c2) / tau : 0.0;
      a[0] = -1.0 / (res * c2);
      a[1] = 1.0 / (res * c2);
      a[2] = 1.0 / (res * c1);
      a[3] = -1.0 / (res * c1) - g / c1;
      term[0] = 1.0; term[1] = 0.0; term[2] = 0.0; term[3] = 1.0;
      for (int j = 0; j < 4; j++) phi[j] = term[j];
      psi[0] = dt; psi[1] = 0.0; psi[2] = 0.0; psi[3] = dt;
      for (k = 1; k < 14; k++) begin
        next[0] = (term[0] * a[0] + term[1] * a[2]) * dt / k;
        next[1] = (term[0] * a[1] + term[1] * a[3]) * dt / k;
        next[2] = (term[2] * a[0] + term[3] * a[2]) * dt / k;
        next[3] = (term[2] * a[1] + term[3] * a[3]) * dt / k;
        for (int j = 0; j < 4; j++) begin
          term[j] = next[j];
          phi[j] += term[j];
          psi[j] += term[j] * dt / (k + 1);
        end
      end
      // Inputs are the pump current into C2 and the buffer's drive into C1
      if (forcing) begin
        force_phi0 = phi[0]; force_phi1 = phi[1]; force_phi2 = phi[2]; force_phi3 = phi[3];
        force_psi0 = psi[0] / c2; force_psi1 = psi[1]; force_psi2 = psi[2] / c2; force_psi3 = psi[3];
        force_gain = g / c1;
      end else begin
        free_phi0 = phi[0]; free_phi1 = phi[1]; free_phi2 = phi[2]; free_phi3 = phi[3];
        free_psi0 = psi[0] / c2; free_psi2 = psi[2] / c2;
      end
    end
  endtask

  // Pump charge

  task automatic account();
    real now;
    now = $realtime;
    if (pump_live) begin
      if (up) up_time += (now - last_account) * 1e-9;
      if (dn) dn_time += (now - last_account) * 1e-9;
    end
    last_account = now;
  endtask

  always @(cp_en or pd) begin
    account();
    pump_live = cp_en && !pd;
  end

  // PFD

  wire both = up & dn;

  always @(posedge ref_clk) begin
    if (!up) begin
      account();
      up = 1;
    end
  end

  always @(posedge fb) begin
    if (!dn) begin
      account();
      dn = 1;
    end
  end

  always @(posedge both) begin
    #(reset_pulse * 1e9);
    account();
    up = 0;
    dn = 0;
  end

  // Cached per input code

  int  band_now = 0;
  int  ratio_now = 12;
  real band_t0, band_t1, band_t2, band_vmin, band_vmax;
  real code_up [0:MAX_POINTS-1];
  real code_dn [0:MAX_POINTS-1];
  bit  drifting = 0;

  task automatic select_band();
    band_now = band_index(band);
    band_t0 = fit_t0[band_now];
    band_t1 = fit_t1[band_now];
    band_t2 = fit_t2[band_now];
    band_vmin = fit_vmin[band_now];
    band_vmax = fit_vmax[band_now];
  endtask

  task automatic select_code();
    int i;
    for (i = 0; i < pump_points; i++) begin
      code_up[i] = pump_current(icp, pump_v[i], 1);
      code_dn[i] = pump_current(icp, pump_v[i], 0);
    end
  endtask

  always @(band) if (table_ok) select_band();
  always @(icp) if (table_ok) select_code();
  always @(nsel) ratio_now = divide_ratio(nsel);

  initial foreach (band_speed[b]) band_speed[b] = 1.0;

  // Power-on state
  task automatic restart();
    vctrl = 0.0;
    vint = 0.0;
    phase = 0.0;
    up_time = 0.0;
    dn_time = 0.0;
    last_account = $realtime;
    hi_state = 0;
    lo_state = 0;
    cmp_hi_raw = 0;
    cmp_lo_raw = 0;
    fb_raw = 0;
    drifting = drift_ns > 0.0;
    prepare_filter();
    select_band();
    select_code();
    ratio_now = divide_ratio(nsel);
  endtask

  // Time step, written out in line because Icarus spends a microsecond on every call
  real dt_step, current, drive, v_old, x0, x1, v_mean, x_fit, period_now, dphase, p1, fall_phase, delay, share;
  int  point;

  task advance();
    dt_step = step_ns * 1e-9;

    // Pump charge of the step as its mean current
    current = 0.0;
    if (pump_live || up_time > 0.0 || dn_time > 0.0) begin
      if (pump_live) begin
        if (up) up_time += ($realtime - last_account) * 1e-9;
        if (dn) dn_time += ($realtime - last_account) * 1e-9;
      end
      last_account = $realtime;
      if (up_time > 0.0 || dn_time > 0.0) begin
        point = 1;
        while (point < pump_points - 1 && pump_v[point] < vctrl) point++;
        share = (vctrl - pump_v[point - 1]) / (pump_v[point] - pump_v[point - 1]);
        if (share < 0.0) share = 0.0;
        if (share > 1.0) share = 1.0;
        current = ((code_dn[point - 1] + share * (code_dn[point] - code_dn[point - 1])) * dn_time
                 - (code_up[point - 1] + share * (code_up[point] - code_up[point - 1])) * up_time) / dt_step;
        current = pump_sign * current;
        up_time = 0.0;
        dn_time = 0.0;
      end
    end else begin
      last_account = $realtime;
    end

    // Filter and force buffer
    if (vforce && !pd) begin
      drive = (vsel == 2'b01 ? vta : (vsel == 2'b10 ? vtb : vm)) * force_gain;
      x0 = force_phi0 * vctrl + force_phi1 * vint + force_psi0 * current + force_psi1 * drive;
      x1 = force_phi2 * vctrl + force_phi3 * vint + force_psi2 * current + force_psi3 * drive;
    end else begin
      x0 = free_phi0 * vctrl + free_phi1 * vint + free_psi0 * current;
      x1 = free_phi2 * vctrl + free_phi3 * vint + free_psi2 * current;
    end
    v_old = vctrl;
    // The pump loses its compliance at the rails
    vctrl = x0 < 0.0 ? 0.0 : (x0 > vdd ? vdd : x0);
    vint = x1 < 0.0 ? 0.0 : (x1 > vdd ? vdd : x1);

    // Ring and dividers
    if (!div_rstb) begin
      phase = 0.0;
      fb_raw = 0;
    end else begin
      v_mean = 0.5 * (v_old + vctrl);
      if (ring_slope == 1.0 && v_mean >= band_vmin && v_mean <= band_vmax) begin
        x_fit = v_mean - vm;
        period_now = band_t0 + band_t1 * x_fit + band_t2 * x_fit * x_fit;
      end else begin
        period_now = period(band_now, v_mean);
      end
      dphase = ring_scale * band_speed[band_now] / period_now / ratio_now * dt_step;
      if (drifting) dphase = dphase * drift_factor($realtime);
      // Two FB cycles in one step would lose edges, so the run stops
      if (dphase >= 1.0) $fatal(1, "FB at %0.3g Hz is too fast for a %0.2f ns step", dphase / dt_step, step_ns);
      p1 = phase + dphase;
      // Place FB's rise at half a divided cycle and its fall fb_high ring periods later
      fall_phase = 0.5 + fb_high / ratio_now;
      if (phase < 0.5 && p1 >= 0.5) begin
        delay = (0.5 - phase) / dphase * step_ns;
        fb_raw <= #(delay) 1'b1;
      end
      if (phase < fall_phase && p1 >= fall_phase) begin
        delay = (fall_phase - phase) / dphase * step_ns;
        fb_raw <= #(delay) 1'b0;
      end
      if (p1 >= 1.5) begin
        delay = (1.5 - phase) / dphase * step_ns;
        fb_raw <= #(delay) 1'b1;
      end
      if (p1 >= fall_phase + 1.0) begin
        delay = (fall_phase + 1.0 - phase) / dphase * step_ns;
        fb_raw <= #(delay) 1'b0;
      end
      if (p1 >= 1.0) p1 = p1 - 1.0;
      phase = p1;
    end

    // Comparators
    if (pd) begin
      hi_state = 0;
      lo_state = 0;
      cmp_hi_raw = 0;
      cmp_lo_raw = 0;
    end else begin
      if (!hi_state && vint > hi_trip) begin
        hi_state = 1;
        cmp_hi_raw <= #(hi_delay_trip * 1e9) 1'b1;
      end else if (hi_state && vint < hi_release) begin
        hi_state = 0;
        cmp_hi_raw <= #((release_delay >= 0.0 ? release_delay : hi_delay_release) * 1e9) 1'b0;
      end
      if (!lo_state && vint < lo_trip) begin
        lo_state = 1;
        cmp_lo_raw <= #(lo_delay_trip * 1e9) 1'b1;
      end else if (lo_state && vint > lo_release) begin
        lo_state = 0;
        cmp_lo_raw <= #((release_delay >= 0.0 ? release_delay : lo_delay_release) * 1e9) 1'b0;
      end
    end
  endtask

  // Take up a new step only between steps, so that no step is solved with another's length
  real step_next = 0.0;

  initial begin
    forever begin
      #(step_ns);
      if (table_ok) advance();
      if (step_next > 0.0) begin
        step_ns = step_next;
        step_next = 0.0;
        prepare_filter();
      end
    end
  end

endmodule
