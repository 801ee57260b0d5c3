// ILFD model testbench
`timescale 1ns / 1fs

module tb_ilfd_model;
  localparam real PI = 3.14159265358979323846;
  localparam logic [2:0] CODE = 3'd3;
  localparam real HIGH_VPP = 0.40;
  localparam real LOW_VPP = 0.15;
  localparam real STEP_PS = 5.0;

  // runs, each with its own source and model
  localparam int MAIN = 0;
  localparam int OPPOSITE = 1;
  localparam int LOW_400 = 2;
  localparam int HIGH_400 = 3;
  localparam int LOW_150 = 4;
  localparam int HIGH_150 = 5;
  localparam int LOW_400_HALF = 6;
  localparam int HIGH_400_HALF = 7;
  localparam int RUNS = 8;
  string names [RUNS] = '{"main", "opposite", "low_400", "high_400", "low_150", "high_150",
                          "low_400_half_step", "high_400_half_step"};

  // limits
  localparam real PERIOD_TOLERANCE = 1e-3;
  localparam real OUTSIDE_SHARE = 0.02;
  localparam real STATES_TOLERANCE_DEG = 5.0;
  localparam real RELOCK_NS = 100.0;
  localparam real MOVE_TOLERANCE_DEG = 10.0;
  localparam real EDGE_RESOLUTION_HZ = 2e6;
  localparam real BRACKET_HZ = 8e6;

  // The 400 mVpp edges are resolved finer, so the halved-step runs can show a move well under 1 MHz.
  localparam real FINE_RESOLUTION_HZ = 0.25e6;
  localparam real EDGE_TOLERANCE_HZ = 3e6;
  localparam real STEP_TOLERANCE_HZ = 1e6;

  // One bisection point runs SEGMENT_NS and counts as locked when unlock is low at its end
  // and has not risen over its last HOLD_NS, which holds more than one slip just outside an edge.
  localparam real SEGMENT_NS = 400.0;
  localparam real HOLD_NS = 200.0;

  real freq_hz [RUNS];
  real vpp [RUNS];
  real step_ns [RUNS];
  real gap_ns [RUNS];
  real gap_len_ns [RUNS];
  wire [RUNS-1:0] inj, outp, outn, unlock;

  // measurements
  bit measuring [RUNS];
  int crossings [RUNS];
  real first_cross [RUNS];
  real last_cross [RUNS];
  real sum_cos [RUNS];
  real sum_sin [RUNS];
  real rose_at [RUNS];
  real fell_at [RUNS];
  int samples [RUNS];
  int bad_levels [RUNS];

  for (genvar i = 0; i < RUNS; i++) begin : run
    ilfd_injection source (
      .freq_hz(freq_hz[i]), .step_ns(step_ns[i]), .gap_ns(gap_ns[i]), .gap_len_ns(gap_len_ns[i]),
      .inj(inj[i])
    );

    ilfd_model #(
      .STEP_PS(i >= LOW_400_HALF ? STEP_PS / 2.0 : STEP_PS),
      .PHASE0_RAD(i == OPPOSITE ? PI : 0.0)
    ) dut (
      .inj(inj[i]), .inj_vpp(vpp[i]), .code(CODE),
      .outp(outp[i]), .outn(outn[i]), .unlock(unlock[i])
    );

    function automatic bit known(input logic level);
    return level === 1'b0 || level === 1'b1;
  endfunction

  // output phase against half the injection frequency, from t = 0
    always @(posedge outp[i]) begin
      real angle;
      if (measuring[i]) begin
        angle = PI * freq_hz[i] * $realtime * 1e-9;
        if (crossings[i] == 0)
          first_cross[i] = $realtime;
        last_cross[i] = $realtime;
        crossings[i]++;
        sum_cos[i] += $cos(angle);
        sum_sin[i] += $sin(angle);
      end
    end

    always @(posedge unlock[i])
      rose_at[i] = $realtime;
    always @(negedge unlock[i])
      fell_at[i] = $realtime;

    // Levels are checked one signal at a time, because Icarus 13 reports every
    // concatenation of these bit-selects as unknown.
    always @(outp[i], outn[i], unlock[i])
      if (!known(outp[i]) || !known(outn[i]) || !known(unlock[i]))
        bad_levels[i]++;
    always @(posedge inj[i]) begin
      samples[i]++;
      if (!known(outp[i]) || !known(outn[i]) || !known(unlock[i]) || outn[i] === outp[i])
        bad_levels[i]++;
    end
  end

  // results
  int passed = 0;
  int failed = 0;
  real f0_high, q_high, k_high, f0_low, q_low, k_low;
  real centre_high, half_high, centre_low, half_low;
  real found_hz [RUNS];
  bit found [RUNS];
  bit states_done = 0;

  task automatic report(input string name, input bit ok, input string detail);
    if (ok)
      passed++;
    else
      failed++;
    $display("%s %s: %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // reduce to [low, low + span)
  function automatic real wrap(input real value, input real low, input real span);
    return value - span * $floor((value - low) / span);
  endfunction

  task automatic drive(input int r, input real hz, input real amplitude);
    freq_hz[r] = hz;
    vpp[r] = amplitude;
  endtask

  task automatic measure(input int r, input real span_ns);
    crossings[r] = 0;
    sum_cos[r] = 0.0;
    sum_sin[r] = 0.0;
    measuring[r] = 1;
    #(span_ns);
    measuring[r] = 0;
  endtask

  function automatic real period_ns(input int r);
    return (last_cross[r] - first_cross[r]) / (crossings[r] - 1);
  endfunction

  function automatic real phase_deg(input int r);
    return $atan2(sum_sin[r], sum_cos[r]) * 180.0 / PI;
  endfunction

  function automatic real period_error(input int r);
    return period_ns(r) * freq_hz[r] * 0.5e-9 - 1.0;
  endfunction

  // one bisection point
  task automatic try_lock(input int r, input real hz, input real amplitude, output bit locked);
    drive(r, hz, amplitude);
    #(SEGMENT_NS);
    locked = unlock[r] === 1'b0 && rose_at[r] < $realtime - HOLD_NS;
    $display("  %0.0f ns %s: %.4f GHz at %0.0f mVpp %s", $realtime, names[r], hz * 1e-9, amplitude * 1e3,
             locked ? "holds" : "slips");
  endtask

  // The bracket is the analytic edge +-BRACKET_HZ, and both of its ends are tried first.
  task automatic find_edge(input int r, input real amplitude, input real analytic_hz, input real inward,
                           input real resolution_hz);
    real inner, outer, middle;
    bit locked, inner_locked, outer_locked;
    inner = analytic_hz + inward * BRACKET_HZ;
    outer = analytic_hz - inward * BRACKET_HZ;
    try_lock(r, inner, amplitude, inner_locked);
    try_lock(r, outer, amplitude, outer_locked);
    found[r] = inner_locked && !outer_locked;
    if (!found[r]) begin
      $display("  %s: the edge is not within %0.0f MHz of %.4f GHz", names[r], BRACKET_HZ * 1e-6, analytic_hz * 1e-9);
      drive(r, 0.0, 0.0);
      return;
    end

    while (magnitude(outer - inner) > resolution_hz) begin
      middle = 0.5 * (inner + outer);
      try_lock(r, middle, amplitude, locked);
      if (locked)
        inner = middle;
      else
        outer = middle;
    end
    found_hz[r] = 0.5 * (inner + outer);
    $display("  %s: edge %.4f GHz", names[r], found_hz[r] * 1e-9);
  endtask

  // main run: the two lock states with the opposite run, output period, relock
  task automatic main_checks;
    real hz [3];
    real error, prior_deg, later_deg, move, gap_end, step_at;
    bit locked_all = 1;
    string detail = "";

    // the two lock states
    drive(MAIN, centre_high, HIGH_VPP);
    drive(OPPOSITE, centre_high, HIGH_VPP);
    #150.0;
    fork
      measure(MAIN, 100.0);
      measure(OPPOSITE, 100.0);
    join
    move = wrap(phase_deg(OPPOSITE) - phase_deg(MAIN), 0.0, 360.0);
    report("lock states", unlock[MAIN] === 1'b0 && unlock[OPPOSITE] === 1'b0
           && magnitude(move - 180.0) <= STATES_TOLERANCE_DEG,
           $sformatf("runs started pi apart in output phase lock %.3f deg apart (180 +- %.0f)",
                     move, STATES_TOLERANCE_DEG));
    states_done = 1;

    // output period inside the window
    hz[0] = centre_high - 0.6 * half_high;
    hz[1] = centre_high;
    hz[2] = centre_high + 0.6 * half_high;
    foreach (hz[n]) begin
      drive(MAIN, hz[n], HIGH_VPP);
      #150.0;
      measure(MAIN, 100.0);
      error = period_error(MAIN);
      $display("  %0.0f ns main: %.4f GHz period %.6f ns, unlock %b", $realtime, hz[n] * 1e-9,
               period_ns(MAIN), unlock[MAIN]);
      report("period", magnitude(error) <= PERIOD_TOLERANCE,
             $sformatf("%.4f GHz at %0.0f mVpp gives 2/fin %+.2e (limit %.1e)", hz[n] * 1e-9,
                       HIGH_VPP * 1e3, error, PERIOD_TOLERANCE));
      locked_all &= unlock[MAIN] === 1'b0 && rose_at[MAIN] < $realtime - 100.0;
      detail = {detail, $sformatf(" %.4f", hz[n] * 1e-9)};
    end
    report("unlock inside", locked_all, {"unlock low at", detail, " GHz"});

    // relock after a gap in the injection
    drive(MAIN, centre_high + 0.4 * half_high, HIGH_VPP);
    #200.0;
    gap_ns[MAIN] = $realtime + 10.0;
    gap_len_ns[MAIN] = 30.0;
    gap_end = gap_ns[MAIN] + gap_len_ns[MAIN];
    #(10.0 + 30.0 + RELOCK_NS);
    report("relock after gap", rose_at[MAIN] >= gap_ns[MAIN] && rose_at[MAIN] < gap_end
           && unlock[MAIN] === 1'b0 && fell_at[MAIN] > gap_end,
           $sformatf("unlock rose %.2f ns into the 30 ns gap and fell %.2f ns after it (limit %0.0f)",
                     rose_at[MAIN] - gap_ns[MAIN], fell_at[MAIN] - gap_end, RELOCK_NS));

    // relock and phase move after a half-period step of the injection
    #20.0;
    measure(MAIN, 100.0);
    prior_deg = phase_deg(MAIN);
    step_at = $realtime + 5.0;
    step_ns[MAIN] = step_at;
    #(5.0 + RELOCK_NS);
    if (rose_at[MAIN] >= step_at)
      detail = $sformatf("unlock rose %.2f ns after the step and fell %.2f ns after it (limit %0.0f)",
                         rose_at[MAIN] - step_at, fell_at[MAIN] - step_at, RELOCK_NS);
    else
      detail = $sformatf("unlock stayed low through the step, %0.0f ns", RELOCK_NS);
    report("relock after phase step", unlock[MAIN] === 1'b0, detail);
    measure(MAIN, 100.0);
    later_deg = phase_deg(MAIN);
    move = wrap(later_deg - prior_deg, -45.0, 180.0);
    report("phase step move", unlock[MAIN] === 1'b0 && fell_at[MAIN] < step_at + RELOCK_NS
           && magnitude(move - 90.0) <= MOVE_TOLERANCE_DEG,
           $sformatf("the output moved %.3f deg modulo 180 (90 +- %0.0f)", move, MOVE_TOLERANCE_DEG));
    drive(MAIN, 0.0, 0.0);
  endtask

  // opposite run after the lock states: slipping outside the window
  task automatic opposite_checks;
    real hz [2];
    real error, watch_start;
    hz[0] = (centre_high - half_high) * (1.0 - OUTSIDE_SHARE);
    hz[1] = (centre_high + half_high) * (1.0 + OUTSIDE_SHARE);
    foreach (hz[n]) begin
      drive(OPPOSITE, hz[n], HIGH_VPP);
      #100.0;
      watch_start = $realtime;
      measure(OPPOSITE, 200.0);
      error = period_error(OPPOSITE);
      $display("  %0.0f ns opposite: %.4f GHz period %.6f ns, unlock %b", $realtime, hz[n] * 1e-9,
               period_ns(OPPOSITE), unlock[OPPOSITE]);
      report("unlock outside", unlock[OPPOSITE] === 1'b1 && fell_at[OPPOSITE] < watch_start
             && magnitude(error) > PERIOD_TOLERANCE,
             $sformatf("%.4f GHz, 2%% %s the analytic window, unlock high for 200 ns, period off 2/fin by %+.2e",
                       hz[n] * 1e-9, n == 0 ? "below" : "above", error));
    end
    drive(OPPOSITE, 0.0, 0.0);
  endtask

  // free running after the 150 mVpp searches, from lock at the centre
  task automatic free_run(input int r, input real hz, input real amplitude, input string how);
    real wanted, error, stop_at;
    drive(r, centre_low, LOW_VPP);
    #200.0;
    stop_at = $realtime;
    drive(r, hz, amplitude);
    #50.0;
    measure(r, 100.0);
    wanted = 1.0 / run[0].dut.F0_HZ[CODE][0];
    error = period_ns(r) * 1e-9 / wanted - 1.0;
    report("free running", unlock[r] === 1'b1 && rose_at[r] >= stop_at && rose_at[r] < stop_at + 2.0
           && magnitude(error) <= PERIOD_TOLERANCE,
           $sformatf("%s: unlock rose %.3f ns after, period off 1/F0_HZ[3][0] by %+.2e", how,
                     rose_at[r] - stop_at, error));
    drive(r, 0.0, 0.0);
  endtask

  task automatic low_checks(input int r, input real analytic_hz, input real inward);
    find_edge(r, LOW_VPP, analytic_hz, inward, EDGE_RESOLUTION_HZ);
    if (r == LOW_150)
      free_run(r, 3.2e9, 0.0, "inj_vpp set to 0 with edges running");
    else
      free_run(r, 0.0, LOW_VPP, "edges stopped at 150 mVpp");
  endtask

  // table lookup, against the values of tests/cases/model_params_case.svh
  task automatic table_checks;
    real f0, q, k;
    bit ok = 1;
    run[0].dut.tank_at(CODE, 0.325, f0, q, k);
    ok &= magnitude(f0 - 1.597e9) < 1.0 && magnitude(q - 9.25) < 1e-9 && magnitude(k - 0.375) < 1e-9;
    run[0].dut.tank_at(CODE, 0.60, f0, q, k);
    ok &= magnitude(f0 - 1.596e9) < 1.0 && magnitude(q - 9.0) < 1e-9 && magnitude(k - 0.45) < 1e-9;
    run[0].dut.tank_at(CODE, 0.10, f0, q, k);
    ok &= magnitude(f0 - 1.600e9) < 1.0 && magnitude(q - 10.0) < 1e-9 && magnitude(k - 0.20) < 1e-9;
    run[0].dut.tank_at(CODE, 0.0, f0, q, k);
    ok &= magnitude(f0 - 1.600e9) < 1.0 && k == 0.0;
    report("tables", ok, "0.325 Vpp interpolates, 0.10 and 0.60 Vpp clamp, 0 Vpp gives K = 0 and the first f0 column");
  endtask

  // lock edges against the analytic half-range, and the halved step
  task automatic edge_checks;
    int r [4];
    real analytic [4];
    string detail;
    r = '{LOW_400, HIGH_400, LOW_150, HIGH_150};
    analytic[0] = centre_high - half_high;
    analytic[1] = centre_high + half_high;
    analytic[2] = centre_low - half_low;
    analytic[3] = centre_low + half_low;
    foreach (r[n]) begin
      if (found[r[n]])
        detail = $sformatf("%s at %.4f GHz, analytic %.4f GHz, off %+.2f MHz (limit %0.0f)", names[r[n]],
                           found_hz[r[n]] * 1e-9, analytic[n] * 1e-9, (found_hz[r[n]] - analytic[n]) * 1e-6,
                           EDGE_TOLERANCE_HZ * 1e-6);
      else
        detail = $sformatf("%s not found near %.4f GHz", names[r[n]], analytic[n] * 1e-9);
      report("lock edge", found[r[n]] && magnitude(found_hz[r[n]] - analytic[n]) <= EDGE_TOLERANCE_HZ, detail);
    end

    report("half step", found[LOW_400] && found[LOW_400_HALF] && found[HIGH_400] && found[HIGH_400_HALF]
           && magnitude(found_hz[LOW_400_HALF] - found_hz[LOW_400]) < STEP_TOLERANCE_HZ
           && magnitude(found_hz[HIGH_400_HALF] - found_hz[HIGH_400]) < STEP_TOLERANCE_HZ,
           $sformatf("%.1f ps moves the 400 mVpp edges by %+.3f and %+.3f MHz from %.1f ps (limit %0.0f, resolution %.2f)",
                     STEP_PS / 2.0, (found_hz[LOW_400_HALF] - found_hz[LOW_400]) * 1e-6,
                     (found_hz[HIGH_400_HALF] - found_hz[HIGH_400]) * 1e-6, STEP_PS, STEP_TOLERANCE_HZ * 1e-6,
                     FINE_RESOLUTION_HZ * 1e-6));
  endtask

  task automatic level_checks;
    int bad, seen;
    bad = 0;
    seen = 0;
    for (int n = 0; n < RUNS; n++) begin
      bad += bad_levels[n];
      seen += samples[n];
    end
    report("known outputs", bad == 0 && seen > 0,
           $sformatf("%0d unknown or uncomplemented levels over every output change and %0d input edges",
                     bad, seen));
  endtask

  initial begin
    for (int r = 0; r < RUNS; r++) begin
      drive(r, 0.0, 0.0);
      step_ns[r] = -1.0;
      gap_ns[r] = -1.0;
      gap_len_ns[r] = 0.0;
    end
    wait (run[0].dut.tables_ready);
    $display("ILFD model testbench, parameters %s, code %0d, step %.1f ps", `ILFD_PARAMS, CODE, STEP_PS);
    table_checks();

    // analytic window
    run[0].dut.tank_at(CODE, HIGH_VPP, f0_high, q_high, k_high);
    run[0].dut.tank_at(CODE, LOW_VPP, f0_low, q_low, k_low);
    centre_high = 2.0 * f0_high;
    half_high = f0_high / q_high * k_high / $sqrt(1.0 - k_high * k_high);
    centre_low = 2.0 * f0_low;
    half_low = f0_low / q_low * k_low / $sqrt(1.0 - k_low * k_low);
    $display("analytic window %.4f to %.4f GHz at %0.0f mVpp, %.4f to %.4f GHz at %0.0f mVpp",
             (centre_high - half_high) * 1e-9, (centre_high + half_high) * 1e-9, HIGH_VPP * 1e3,
             (centre_low - half_low) * 1e-9, (centre_low + half_low) * 1e-9, LOW_VPP * 1e3);

    fork
      main_checks();
      find_edge(LOW_400, HIGH_VPP, centre_high - half_high, 1.0, FINE_RESOLUTION_HZ);
      find_edge(HIGH_400, HIGH_VPP, centre_high + half_high, -1.0, FINE_RESOLUTION_HZ);
      find_edge(LOW_400_HALF, HIGH_VPP, centre_high - half_high, 1.0, FINE_RESOLUTION_HZ);
      find_edge(HIGH_400_HALF, HIGH_VPP, centre_high + half_high, -1.0, FINE_RESOLUTION_HZ);
      low_checks(LOW_150, centre_low - half_low, 1.0);
      low_checks(HIGH_150, centre_low + half_low, -1.0);
      begin
        wait (states_done);
        opposite_checks();
      end
    join

    edge_checks();
    level_checks();

    $display("%0.0f ns simulated", $realtime);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed > 0)
      $fatal(1, "ILFD model testbench failed");
    $finish(0);
  end
endmodule
