// Durqan calibration testbench

`timescale 1ps / 1fs

module tb_logic;

  localparam int LIMIT_CLOCKS = 16000;

  logic clk = 1'b0;
  logic tick = 1'b0;
  logic rst_n = 1'b0;
  logic cal_bypass = 1'b0;
  logic [4:0] trim_in = '0;
  logic q_i;
  logic q_q;
  logic dout_i;
  logic dout_q;
  logic hold;
  logic cal;
  logic kick;
  logic cal_done;
  logic cal_error;
  logic [4:0] code;

  // model controls, from the logic or from the code sweep
  logic sweep = 1'b0;
  logic [4:0] sweep_code = 5'd16;
  logic sweep_hold = 1'b1;
  logic sweep_cal = 1'b0;
  logic sweep_kick = 1'b0;

  durqan_model model (
    .clk(clk),
    .tick(tick),
    .vin_i(0.0),
    .vin_q(0.0),
    .code(sweep ? sweep_code : code),
    .hold(sweep ? sweep_hold : hold),
    .cal(sweep ? sweep_cal : cal),
    .kick(sweep ? sweep_kick : kick),
    .q_i(q_i),
    .q_q(q_q)
  );

  durqan_logic dut (
    .clk(clk),
    .rst_n(rst_n),
    .cal_bypass(cal_bypass),
    .trim_in(trim_in),
    .qi(q_i),
    .qq(q_q),
    .dout_i(dout_i),
    .dout_q(dout_q),
    .hold(hold),
    .cal(cal),
    .kick(kick),
    .cal_done(cal_done),
    .cal_error(cal_error),
    .code(code)
  );

  real half_step;
  int clocks;

  // one clock: a rising edge, then the model's sub-steps with ticks between edges
  task automatic run_clock();
    clk = 1'b1;
    for (int k = 0; k < model.steps; k++) begin
      #(half_step);
      tick = 1'b1;
      #(half_step);
      tick = 1'b0;
      if (k == model.steps / 2 - 1) clk = 1'b0;
    end
    clocks++;
  endtask

  // outputs as reset leaves them
  function automatic bit reset_outputs();
    return hold === 1'b1 && cal === 1'b0 && kick === 1'b0 && cal_done === 1'b0
           && cal_error === 1'b0 && code === 5'd16 && dout_i === 1'b0 && dout_q === 1'b0;
  endfunction

  // release reset and calibrate, with an optional reset at a given clock
  task automatic calibrate(int restart_at, int restart_clocks);
    int released;
    int hold_low;
    int done_at;
    int kick_clocks;
    int cal_rises;
    bit was_cal;
    bit reset_ok;

    reset_ok = reset_outputs();
    rst_n = 1'b1;
    #1;
    released = clocks;
    hold_low = -1;
    done_at = -1;
    kick_clocks = 0;
    cal_rises = 0;
    was_cal = 1'b0;
    while (done_at < 0 && clocks - released < LIMIT_CLOCKS) begin
      run_clock();

      // reset in the middle of calibration
      if (restart_at > 0 && clocks - released == restart_at) begin
        rst_n = 1'b0;
        #1;
        for (int k = 0; k < restart_clocks; k++) begin
          reset_ok &= reset_outputs();
          run_clock();
        end
        reset_ok &= reset_outputs();
        $display("tb_logic: reset %0d clocks after release, held %0d clocks", restart_at, restart_clocks);
        restart_at = 0;
        rst_n = 1'b1;
        #1;
        released = clocks;
        hold_low = -1;
        kick_clocks = 0;
        cal_rises = 0;
        was_cal = 1'b0;
        continue;
      end

      // each window's result as the logic reads it
      if (dut.decide)
        $display("tb_logic: window at code %0d: net %0d quadrants, span %0d clocks, rate %0d, pair %0d",
                 code, dut.net, dut.span, dut.rate, dut.pair);

      // watch the sequence
      if (hold_low < 0 && hold === 1'b0) hold_low = clocks;
      if (kick === 1'b1) kick_clocks++;
      if (cal === 1'b1 && !was_cal) cal_rises++;
      was_cal = cal === 1'b1;
      if (cal_done === 1'b1) done_at = clocks;
      if ((clocks - released) % 4096 == 0) $display("tb_logic: %0d clocks, code %0d", clocks - released, code);
    end
    if (done_at < 0) begin
      $display("tb_logic: no cal_done within %0d clocks of reset release", LIMIT_CLOCKS);
      done_at = clocks;
    end

    // figures
    $display("hold_release_clocks = %0d", hold_low - released);
    $display("cal_clocks = %0d", done_at - hold_low);
    $display("kick_clocks = %0d", kick_clocks);
    $display("cal_entries = %0d", cal_rises);
    $display("reset_outputs_ok = %0d", reset_ok);
    $display("code = %0d", code);
    $display("cal_error = %0d", cal_error);
    $display("cal_after_done = %0d", cal);
  endtask

  // bypass: trim_in goes straight to code
  task automatic bypass(int trim, int trim_later);
    bit reset_ok;
    int done_at;
    int cal_clocks;
    reset_ok = reset_outputs();
    cal_bypass = 1'b1;
    trim_in = 5'(trim);
    rst_n = 1'b1;
    #1;
    done_at = -1;
    cal_clocks = 0;
    for (int k = 1; k <= 64; k++) begin
      run_clock();
      if (done_at < 0 && cal_done === 1'b1) done_at = k;
      if (cal === 1'b1 || kick === 1'b1) cal_clocks++;
    end
    $display("reset_outputs_ok = %0d", reset_ok);
    $display("cal_clocks = %0d", cal_clocks);
    $display("done_clocks = %0d", done_at);
    $display("code = %0d", code);
    $display("cal_error = %0d", cal_error);
    $display("hold = %0d", hold);
    trim_in = 5'(trim_later);
    for (int k = 0; k < 4; k++) run_clock();
    $display("code_later = %0d", code);
  endtask

  // kicked stage-1 rotation at every code, the model driven directly
  task automatic code_sweep(string out_name);
    int out;
    out = $fopen(out_name, "w");
    if (out == 0) $fatal(1, "tb_logic: cannot write %s", out_name);
    sweep = 1'b1;
    for (int c = 0; c < 32; c++) begin
      sweep_code = 5'(c);
      sweep_hold = 1'b1;
      sweep_cal = 1'b1;
      for (int k = 0; k < 4; k++) run_clock();
      sweep_hold = 1'b0;
      for (int k = 0; k < 64; k++) run_clock();
      sweep_kick = 1'b1;
      for (int k = 0; k < 2; k++) run_clock();
      sweep_kick = 1'b0;
      if (c == 16)
        $display("kick_mv = %0d", $rtoi(1e3 * $sqrt(model.v[0][0] ** 2 + model.v[0][1] ** 2) + 0.5));
      for (int k = 0; k < 96; k++) run_clock();
      for (int k = 0; k < 2048; k++) begin
        run_clock();
        $fwrite(out, "%0d %0d %.9e %.9e\n", c, k, model.v[0][0], model.v[0][1]);
      end
      $display("tb_logic: code %0d swept", c);
    end
    $fclose(out);
  endtask

  initial begin
    string mode;
    string out_name;
    int restart_at;
    int restart_clocks;
    int trim;
    int trim_later;

    if (!$value$plusargs("mode=%s", mode)) mode = "calibrate";
    if (!$value$plusargs("out=%s", out_name)) out_name = "sweep.txt";
    if (!$value$plusargs("restart_at=%d", restart_at)) restart_at = 0;
    if (!$value$plusargs("restart_clocks=%d", restart_clocks)) restart_clocks = 4;
    if (!$value$plusargs("trim=%d", trim)) trim = 0;
    if (!$value$plusargs("trim_later=%d", trim_later)) trim_later = trim;

    wait (model.loaded);
    half_step = 1e12 / model.fs / model.steps / 2.0;
    clocks = 0;

    // hold reset for a few clocks
    #(half_step);
    for (int k = 0; k < 8; k++) run_clock();

    $display("tb_logic: mode %s", mode);
    case (mode)
      "calibrate": calibrate(0, 0);
      "restart": calibrate(restart_at, restart_clocks);
      "bypass": bypass(trim, trim_later);
      "sweep": code_sweep(out_name);
      default: $fatal(1, "tb_logic: unknown mode %s", mode);
    endcase
    $finish;
  end

endmodule
