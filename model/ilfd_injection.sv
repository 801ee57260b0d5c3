// ILFD injection edges
`timescale 1ns / 1fs

// Edges follow an absolute schedule from the time the frequency was set, so they do not
// collect rounding. Negative step_ns and gap_ns leave out the phase step and the gap.
module ilfd_injection (
  input  real  freq_hz,
  input  real  step_ns,
  input  real  gap_ns,
  input  real  gap_len_ns,
  output logic inj = 1'b0
);
  real running_hz = 0.0;
  real period, origin, rise, next;
  longint count;
  bit stepped = 0;

  function automatic bit in_gap(input real at);
    return gap_ns >= 0.0 && at >= gap_ns && at < gap_ns + gap_len_ns;
  endfunction

  // next scheduled edge after the present one
  function automatic real following();
    real at;
    do begin
      count++;
      at = origin + count * period;
      if (!stepped && step_ns >= 0.0 && at >= step_ns) begin
        origin = origin - 0.5 * period;
        at = at - 0.5 * period;
        stepped = 1;
      end
    end while (in_gap(at));
    return at;
  endfunction

  initial begin
    forever begin
      // wait for a frequency, then start its schedule at once
      wait (freq_hz > 0.0);
      running_hz = freq_hz;
      period = 1e9 / running_hz;
      origin = $realtime;
      count = 0;
      rise = origin;
      if (in_gap(rise))
        rise = following();

      while (running_hz > 0.0) begin
        #(rise - $realtime) inj = 1'b1;
        next = following();

        // 50% duty, shortened when a phase step brings the next edge closer
        if (next - rise < period)
          #(0.5 * (next - rise)) inj = 1'b0;
        else
          #(0.5 * period) inj = 1'b0;

        // a new frequency takes over from the last edge
        if (freq_hz != running_hz) begin
          running_hz = freq_hz;
          if (running_hz > 0.0) begin
            period = 1e9 / running_hz;
            origin = rise;
            count = 0;
            next = following();
          end
        end
        rise = next;
      end
    end
  end
endmodule
