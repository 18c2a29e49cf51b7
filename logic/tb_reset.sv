// Durqan logic reset test

`timescale 1ns / 1ps

module tb_reset;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic cal_bypass;
  logic [4:0] trim_in;
  logic qi = 1'bx;
  logic qq = 1'bx;
  logic dout_i;
  logic dout_q;
  logic hold;
  logic cal;
  logic kick;
  logic cal_done;
  logic cal_error;
  logic [4:0] code;
  int unknown;
  int checks;
  int seed = 1;

  durqan_logic dut (
    .clk(clk),
    .rst_n(rst_n),
    .cal_bypass(cal_bypass),
    .trim_in(trim_in),
    .qi(qi),
    .qq(qq),
    .dout_i(dout_i),
    .dout_q(dout_q),
    .hold(hold),
    .cal(cal),
    .kick(kick),
    .cal_done(cal_done),
    .cal_error(cal_error),
    .code(code)
  );

  always #4 clk = ~clk;

  // count every output bit that is x or z
  task automatic check_outputs(string when);
    logic [14:0] outputs;
    int bits;
    outputs = {dout_i, dout_q, hold, cal, kick, cal_done, cal_error, code};
    bits = 0;
    foreach (outputs[k])
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) bits++;
    if (bits > 0) $display("tb_reset: %0d unknown output bits %s: %b", bits, when, outputs);
    unknown += bits;
    checks++;
  endtask

  // reset from unknown registers, with unknown inputs, then release for the mode given
  task automatic reset_and_release(logic bypass, int clocks);
    cal_bypass = 1'bx;
    trim_in = 'x;
    qi = 1'bx;
    qq = 1'bx;
    #1 rst_n = 1'b0;
    #1 check_outputs("at reset");
    repeat (3) begin
      @(negedge clk);
      check_outputs("in reset");
    end
    if (hold !== 1'b1) begin
      $display("tb_reset: hold is %b in reset", hold);
      unknown++;
    end
    cal_bypass = bypass;
    trim_in = 5'd21;
    qi = 1'b0;
    qq = 1'b1;
    @(negedge clk) rst_n = 1'b1;
    repeat (clocks) begin
      @(negedge clk);
      qi = 1'($random(seed));
      qq = 1'($random(seed));
      check_outputs(bypass ? "after release, bypassed" : "after release");
    end
  endtask

  initial begin
    unknown = 0;
    checks = 0;
    $display("tb_reset: reset, then calibration");
    reset_and_release(1'b0, 1500);
    $display("tb_reset: reset in calibration, then bypass");
    reset_and_release(1'b1, 64);
    $display("tb_reset: %0d checks", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
