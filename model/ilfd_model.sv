// ILFD real-number model
`timescale 1ns / 1fs

`ifndef ILFD_PARAMS
`define ILFD_PARAMS "ilfd_params_tt.svh"
`endif

module ilfd_model #(
  parameter real STEP_PS = 5.0,
  parameter real PHASE0_RAD = 0.0
) (
  input  wire       inj,
  input  real       inj_vpp,
  input  wire [2:0] code,
  output logic      outp = 1'b0,
  output logic      outn = 1'b1,
  output logic      unlock = 1'b1
);
  localparam real PI = 3.14159265358979323846;
  localparam real TWO_PI = 2.0 * PI;
  localparam int CODES = 8;
  localparam int AMP_MAX = 8;
  localparam int WINDOW_EDGES = 200;
  localparam real LOCK_SPREAD_RAD = 20.0 * PI / 180.0;

  // corner tables, filled by load_params from the included file
  int  AMP_COUNT = 0;
  real AMP_VPP [AMP_MAX];
  real F0_HZ [CODES][AMP_MAX];
  real Q [AMP_MAX];
  real K [AMP_MAX];

  `include `ILFD_PARAMS

  bit tables_ready = 0;

  // tank at the present amplitude and code
  real vpp_now = -1.0;
  logic [2:0] code_now = 3'bxxx;
  real omega0, pull, k_now;

  // injection edges
  bit have_edge = 0;
  bit have_period = 0;
  bit present = 0;
  longint edge_index = 0;
  real edge_time, period, longest, step_cycles, hold_cycles;

  // phase state over one step
  real h, t_prev, t_state;
  real phi_prev, phi;
  real next_edge_phase;
  bit rising_next = 1;

  // lock window
  real psi_ring [WINDOW_EDGES];
  int ring_next = 0;
  int ring_fill = 0;
  bit have_ref = 0;
  real psi_ref;

  // table checks
  task automatic reject(input string what);
    $fatal(1, "ilfd_model: parameter file %s: %s", `ILFD_PARAMS, what);
  endtask

  task automatic check_tables;
    if (AMP_COUNT < 1 || AMP_COUNT > AMP_MAX)
      reject($sformatf("AMP_COUNT = %0d is outside 1 to %0d", AMP_COUNT, AMP_MAX));
    for (int a = 0; a < AMP_COUNT; a++) begin
      if (!(AMP_VPP[a] > 0.0))
        reject($sformatf("AMP_VPP[%0d] is missing or not positive", a));
      if (a > 0 && !(AMP_VPP[a] > AMP_VPP[a - 1]))
        reject($sformatf("AMP_VPP[%0d] does not rise above AMP_VPP[%0d]", a, a - 1));
      if (!(Q[a] > 0.0))
        reject($sformatf("Q[%0d] is missing or not positive", a));
      if (!(K[a] >= 0.0 && K[a] < 1.0))
        reject($sformatf("K[%0d] is missing or outside 0 to 1", a));
      for (int c = 0; c < CODES; c++)
        if (!(F0_HZ[c][a] > 0.0))
          reject($sformatf("F0_HZ[%0d][%0d] is missing or not positive", c, a));
    end
  endtask

  // interpolation in amplitude, clamped at the table ends
  task automatic locate(input real vpp, output int low, output real weight);
    low = 0;
    weight = 0.0;
    if (AMP_COUNT < 2 || vpp <= AMP_VPP[0])
      return;
    if (vpp >= AMP_VPP[AMP_COUNT - 1]) begin
      low = AMP_COUNT - 2;
      weight = 1.0;
      return;
    end
    while (vpp > AMP_VPP[low + 1])
      low++;
    weight = (vpp - AMP_VPP[low]) / (AMP_VPP[low + 1] - AMP_VPP[low]);
  endtask

  // Without injection K is zero and f0 comes from the first (lowest) amplitude column.
  task automatic tank_at(input int bank, input real vpp, output real f0_hz, output real q, output real k);
    int low;
    real weight;
    if (!(vpp > 0.0)) begin
      f0_hz = F0_HZ[bank][0];
      q = Q[0];
      k = 0.0;
      return;
    end
    locate(vpp, low, weight);
    f0_hz = F0_HZ[bank][low] + weight * (F0_HZ[bank][low + 1] - F0_HZ[bank][low]);
    q = Q[low] + weight * (Q[low + 1] - Q[low]);
    k = K[low] + weight * (K[low + 1] - K[low]);
  endtask

  task automatic refresh_tank;
    real f0_hz, q;
    int bank;
    if ($isunknown(code)) begin
      if (!$isunknown(code_now))
        $warning("ilfd_model: code is %b, code 0 is used", code);
      bank = 0;
    end else
      bank = int'(code);
    tank_at(bank, inj_vpp, f0_hz, q, k_now);
    omega0 = TWO_PI * f0_hz;
    pull = omega0 * k_now / (2.0 * q);
    vpp_now = inj_vpp;
    code_now = code;
  endtask

  task automatic lose_injection;
    present = 0;
    have_ref = 0;
    ring_fill = 0;
    unlock = 1'b1;
  endtask

  // one RK4 step, with every output edge placed at its crossing time inside the step
  task advance;
    real k1, k2, k3, k4, psi, cycles, start, middle, finish, fraction;
    if (inj_vpp != vpp_now || code !== code_now)
      refresh_tank();
    if (present && (k_now == 0.0 || $realtime * 1e-9 - edge_time > 2.0 * longest))
      lose_injection();

    t_prev = $realtime * 1e-9;
    t_state = t_prev + h;
    phi_prev = phi;

    // The injection phase is held at the next edge's phase once that edge is more than a
    // step late. The one-step margin keeps the hold out of steady running.
    // dphi/dt = omega0 - (omega0 K / 2Q) sin(psi) / (1 + K cos(psi)), with psi = 2 phi - phi_inj
    if (present) begin
      cycles = (t_prev - edge_time) / period;
      start = TWO_PI * (edge_index + (cycles < hold_cycles ? cycles : hold_cycles));
      cycles = cycles + 0.5 * step_cycles;
      middle = TWO_PI * (edge_index + (cycles < hold_cycles ? cycles : hold_cycles));
      cycles = cycles + 0.5 * step_cycles;
      finish = TWO_PI * (edge_index + (cycles < hold_cycles ? cycles : hold_cycles));
      psi = 2.0 * phi - start;
      k1 = omega0 - pull * $sin(psi) / (1.0 + k_now * $cos(psi));
      psi = 2.0 * (phi + 0.5 * h * k1) - middle;
      k2 = omega0 - pull * $sin(psi) / (1.0 + k_now * $cos(psi));
      psi = 2.0 * (phi + 0.5 * h * k2) - middle;
      k3 = omega0 - pull * $sin(psi) / (1.0 + k_now * $cos(psi));
      psi = 2.0 * (phi + h * k3) - finish;
      k4 = omega0 - pull * $sin(psi) / (1.0 + k_now * $cos(psi));
      phi = phi + h / 6.0 * (k1 + 2.0 * k2 + 2.0 * k3 + k4);
    end else
      phi = phi + h * omega0;

    while (phi >= next_edge_phase) begin
      fraction = (next_edge_phase - phi_prev) / (phi - phi_prev);
      if (rising_next) begin
        outp <= #(fraction * STEP_PS * 1e-3) 1'b1;
        outn <= #(fraction * STEP_PS * 1e-3) 1'b0;
      end else begin
        outp <= #(fraction * STEP_PS * 1e-3) 1'b0;
        outn <= #(fraction * STEP_PS * 1e-3) 1'b1;
      end
      rising_next = !rising_next;
      next_edge_phase = next_edge_phase + PI;
    end
  endtask

  // Lock rule of the transistor benches (10 output degrees over 100 output cycles), applied to psi
  // at each input edge. Unlock rises at once when the injection is absent or when psi has moved more
  // than pi from where lock was declared or the last slip was seen. It falls once psi has spanned
  // less than 20 degrees over the last 200 input edges.
  task automatic judge_lock(input real psi);
    real low, high;
    if (have_ref && (psi - psi_ref > PI || psi_ref - psi > PI)) begin
      unlock = 1'b1;
      ring_fill = 0;
      psi_ref = psi;
    end
    if (!have_ref) begin
      psi_ref = psi;
      have_ref = 1;
    end

    psi_ring[ring_next] = psi;
    ring_next = (ring_next + 1) % WINDOW_EDGES;
    if (ring_fill < WINDOW_EDGES)
      ring_fill++;

    // The oldest sample is compared first, so a slipping phase skips the scan.
    if (unlock && ring_fill == WINDOW_EDGES && psi - psi_ring[ring_next] < LOCK_SPREAD_RAD
        && psi_ring[ring_next] - psi < LOCK_SPREAD_RAD) begin
      low = psi;
      high = psi;
      foreach (psi_ring[e]) begin
        if (psi_ring[e] < low) low = psi_ring[e];
        if (psi_ring[e] > high) high = psi_ring[e];
      end
      if (high - low < LOCK_SPREAD_RAD) begin
        unlock = 1'b0;
        psi_ref = psi;
      end
    end
  endtask

  // An edge more than two periods after the last one restarts the count, because the
  // period across a gap is no measure of the injection.
  always @(posedge inj) begin
    real now, interval, fraction;
    now = $realtime * 1e-9;
    if (have_edge) begin
      interval = now - edge_time;
      if (have_period && interval > 2.0 * longest) begin
        have_period = 0;
      end else begin
        longest = (have_period && period > interval) ? period : interval;
        period = interval;
        step_cycles = h / period;
        hold_cycles = 1.0 + step_cycles;
        have_period = 1;
      end
    end
    have_edge = 1;
    edge_time = now;
    edge_index++;

    if (!have_period || k_now == 0.0) begin
      lose_injection();
    end else begin
      present = 1;
      fraction = (t_state > t_prev) ? (now - t_prev) / (t_state - t_prev) : 1.0;
      if (fraction < 0.0) fraction = 0.0;
      if (fraction > 1.0) fraction = 1.0;
      judge_lock(2.0 * (phi_prev + fraction * (phi - phi_prev)) - TWO_PI * edge_index);
    end
  end

  // start-up and integration
  initial begin
    AMP_COUNT = 0;
    for (int a = 0; a < AMP_MAX; a++) begin
      AMP_VPP[a] = -1.0;
      Q[a] = -1.0;
      K[a] = -1.0;
      for (int c = 0; c < CODES; c++)
        F0_HZ[c][a] = -1.0;
    end
    load_params();
    check_tables();
    tables_ready = 1;

    h = STEP_PS * 1e-12;
    t_state = $realtime * 1e-9;
    t_prev = t_state;
    phi = PHASE0_RAD;
    phi_prev = phi;
    next_edge_phase = TWO_PI * ($floor(PHASE0_RAD / TWO_PI) + 1.0);
    refresh_tank();

    forever begin
      advance();
      #(STEP_PS * 1e-3);
    end
  end
endmodule
