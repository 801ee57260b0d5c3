// ILFD model run
`timescale 1ns / 1fs

module ilfd_model_run;
  localparam int STDERR = 32'h8000_0002;

  real freq_hz = 0.0;
  real vpp = 0.0;
  real stop_ns = 0.0;
  real step_ns = -1.0;
  real gap_ns = -1.0;
  real gap_len_ns = 0.0;
  int code_value = 0;
  logic [2:0] code = 3'd0;
  wire inj, outp, outn, unlock;

  ilfd_injection source (
    .freq_hz(freq_hz), .step_ns(step_ns), .gap_ns(gap_ns), .gap_len_ns(gap_len_ns), .inj(inj)
  );

  ilfd_model dut (.inj(inj), .inj_vpp(vpp), .code(code), .outp(outp), .outn(outn), .unlock(unlock));

  always @(posedge outp)
    $display("cross %.15g", $realtime * 1e-9);

  always @(unlock)
    $display("unlock %.15g %0d", $realtime * 1e-9, unlock);

  // settings
  task automatic need(input string name, input bit found);
    if (!found)
      $fatal(1, "ilfd_model_run: +%s= is required", name);
  endtask

  initial begin
    real requested_hz, requested_vpp;
    need("freq_hz", $value$plusargs("freq_hz=%f", requested_hz));
    need("vpp", $value$plusargs("vpp=%f", requested_vpp));
    need("code", $value$plusargs("code=%d", code_value));
    need("stop_ns", $value$plusargs("stop_ns=%f", stop_ns));
    if (!$value$plusargs("phase_step_ns=%f", step_ns))
      step_ns = -1.0;
    if ($value$plusargs("gap_ns=%f", gap_ns))
      need("gap_len_ns", $value$plusargs("gap_len_ns=%f", gap_len_ns));
    if (code_value < 0 || code_value > 7)
      $fatal(1, "ilfd_model_run: +code=%0d is outside 0 to 7", code_value);

    code = code_value[2:0];
    vpp = requested_vpp;
    freq_hz = requested_hz;
    $display("unlock %.15g %0d", $realtime * 1e-9, unlock);
    $fdisplay(STDERR, "ilfd_model_run: %.6g Hz, %.3g Vpp, code %0d, %.1f ns", freq_hz, vpp, code_value, stop_ns);

    // progress every 50 ns
    while ($realtime + 50.0 < stop_ns) begin
      #50.0;
      $fdisplay(STDERR, "progress %0.0f ns", $realtime);
    end
    #(stop_ns - $realtime);
    $display("done");
    $finish(0);
  end
endmodule
