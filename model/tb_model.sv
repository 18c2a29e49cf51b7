// Durqan model testbench

`timescale 1ps / 1fs

module tb_model;

  logic clk = 1'b0;
  logic tick = 1'b0;
  real vin_i = 0.0;
  real vin_q = 0.0;
  logic q_i;
  logic q_q;

  durqan_model dut (
    .clk(clk),
    .tick(tick),
    .vin_i(vin_i),
    .vin_q(vin_q),
    .code(5'd16),
    .hold(1'b0),
    .cal(1'b0),
    .kick(1'b0),
    .q_i(q_i),
    .q_q(q_q)
  );

  initial begin
    string out_name;
    int clocks;
    real tone;
    real level;
    real amplitude;
    real period;
    real half_step;
    real omega;
    int steps;
    real peak1;
    real peak2;
    int out;

    // read plusargs
    if (!$value$plusargs("out=%s", out_name)) out_name = "model.txt";
    if (!$value$plusargs("clocks=%d", clocks)) clocks = 576;
    if (!$value$plusargs("tone=%f", tone)) tone = 4.150e6;
    if (!$value$plusargs("level=%f", level)) level = -6.0;

    // wait for the model's parameters
    wait (dut.loaded);
    steps = dut.steps;
    period = 1e12 / dut.fs;
    half_step = period / steps / 2.0;
    amplitude = dut.vref * 10.0 ** (level / 20.0);
    omega = 6.283185307179586 * tone;
    out = $fopen(out_name, "w");
    if (out == 0) $fatal(1, "tb_model: cannot write %s", out_name);
    $display("tb_model: %0d clocks, tone %g Hz at %g dBFS (%g V peak), output %s",
             clocks, tone, level, amplitude, out_name);

    // run the clocks, one model sub-step a tick
    // Ticks rise in the middle of each sub-step, so they never coincide with a clock edge and
    // the line written after each edge holds the states that the quantizer sampled.
    peak1 = 0.0;
    peak2 = 0.0;
    for (int n = 0; n < clocks; n++) begin
      clk = 1'b1;
      for (int k = 0; k < steps; k++) begin
        real t;
        #(half_step);
        if (k == 0) begin
          $fwrite(out, "%0d %0d %.6e %.6e %.6e %.6e\n", q_i, q_q,
                  dut.v[0][0], dut.v[0][1], dut.v[1][0], dut.v[1][1]);
          for (int p = 0; p < 2; p++) begin
            if (dut.v[0][p] > peak1) peak1 = dut.v[0][p];
            if (-dut.v[0][p] > peak1) peak1 = -dut.v[0][p];
            if (dut.v[1][p] > peak2) peak2 = dut.v[1][p];
            if (-dut.v[1][p] > peak2) peak2 = -dut.v[1][p];
          end
        end
        t = (real'(n) * steps + k + 0.5) / (dut.fs * steps);
        vin_i = amplitude * $cos(omega * t);
        vin_q = amplitude * $sin(omega * t);
        tick = 1'b1;
        #(half_step);
        tick = 1'b0;
        if (k == steps / 2 - 1) clk = 1'b0;
      end
      if ((n + 1) % 8192 == 0) $display("tb_model: %0d clocks", n + 1);
    end
    $fclose(out);
    $display("tb_model: peak |V1| %.4f V, peak |V2| %.4f V (per path, at the sampling edges)",
             peak1, peak2);
    $finish;
  end

endmodule
