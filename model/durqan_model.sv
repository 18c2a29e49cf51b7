// Durqan behavioural model

`timescale 1ps / 1fs

module durqan_model (
  input  logic clk,
  input  logic tick,
  input  real  vin_i,
  input  real  vin_q,
  input  logic [4:0] code,
  input  logic hold,
  input  logic cal,
  input  logic kick,
  output logic q_i,
  output logic q_q
);

  localparam int I = 0;
  localparam int Q = 1;
  localparam int DEPTH = 8;
  localparam int CODES = 32;
  localparam int LAW_POINTS = 8;

  // The sustaining conductance falls from sustain_g to zero over the top 5% of sustain_amp.
  localparam real SUSTAIN_SPAN = 0.05;

  // parameters, [path] or [stage][path]
  real fs;
  int steps;
  real vref;
  real rsum;
  real noise;
  real g1[2];
  real gd[2];
  real g1b[2];
  real gb1[2];
  real cb1[2];
  real gm1[2];
  real gm2[2];
  real gdy[2];
  real loop_delay[2];
  real gd_delay[2];
  real y_pole[2];
  real offset[2];
  real g2[2][2];
  real gc[2][2];
  real c[2][2];
  real sustain_g;
  real sustain_amp;

  // extra DAC delay against |Y| at the sampling edge, in rising |Y|
  real decision_y[LAW_POINTS];
  real decision_delay[LAW_POINTS];
  bit decision_y_set[LAW_POINTS];
  bit decision_delay_set[LAW_POINTS];
  int decision_points;

  // gm scale against code 16, rppd and rhigh transconductors
  real trim_rppd[CODES];
  real trim_rhigh[CODES];

  // values in use at the present code and mode
  real g1_now[2];
  real g1b_now[2];
  real gb1_now[2];
  real cb1_now[2];
  real gm1_now[2];
  real gm2_now[2];
  real gd_now[2];
  real gdy_now[2];
  real g2_now[2][2];
  real gc_now[2][2];
  real sustain_now;

  // states, [stage][path], and the filtered quantizer input
  real v[2][2];
  real y[2];

  // DAC levels and the extra delay of their edges, newest decision first
  real dac_history[2][DEPTH];
  real edge_history[2][DEPTH];

  real vin_noise[2];
  int phase;
  longint unsigned random_state;
  logic loaded = 1'b0;

  // ideal values
  task automatic set_defaults();
    fs = 125e6;
    steps = 64;
    vref = 0.9;
    rsum = 10e3;
    noise = 150e-9;
    sustain_g = 12e-6;
    sustain_amp = 0.2;
    decision_points = 0;
    for (int k = 0; k < LAW_POINTS; k++) begin
      decision_y_set[k] = 1'b0;
      decision_delay_set[k] = 1'b0;
    end

    // R(k) = 0.70 R + k 0.0194 R, and gm goes as 1/R
    for (int k = 0; k < CODES; k++) begin
      trim_rppd[k] = (0.70 + 16 * 0.0194) / (0.70 + k * 0.0194);
      trim_rhigh[k] = trim_rppd[k];
    end
    for (int p = 0; p < 2; p++) begin
      g1[p] = 36e-6;
      gd[p] = 36e-6;
      g1b[p] = 36e-6;
      gb1[p] = 1.08e-6;
      cb1[p] = 0.0;
      gm1[p] = 74e-6;
      gm2[p] = 45e-6;
      gdy[p] = 0.0;
      loop_delay[p] = 3.2e-9;
      gd_delay[p] = 0.0;
      y_pole[p] = 0.0;
      offset[p] = 0.0;
      for (int s = 0; s < 2; s++) begin
        g2[s][p] = 3.5e-6;
        gc[s][p] = 51e-6;
        c[s][p] = 2e-12;
      end
    end
  endtask

  // split a key into its name and an instance suffix (i, q, 1i, 1q, 2i, 2q)
  function automatic void split_key(string key, output string name, output string suffix);
    name = key;
    suffix = "";
    for (int k = key.len() - 1; k > 0; k--)
      if (key[k] == "_") begin
        if (key.substr(k + 1, key.len() - 1) inside {"i", "q", "1i", "1q", "2i", "2q"}) begin
          name = key.substr(0, k - 1);
          suffix = key.substr(k + 1, key.len() - 1);
        end
        break;
      end
  endfunction

  // set one key, a bare name setting every path or node
  function automatic bit set_key(string key, real value);
    string name;
    string suffix;
    int path_first;
    int path_last;
    int stage_first;
    int stage_last;

    split_key(key, name, suffix);
    path_first = suffix.len() > 0 && suffix[suffix.len() - 1] == "q" ? Q : I;
    path_last = suffix.len() > 0 && suffix[suffix.len() - 1] == "i" ? I : Q;
    stage_first = suffix.len() == 2 && suffix[0] == "2" ? 1 : 0;
    stage_last = suffix.len() == 2 && suffix[0] == "1" ? 0 : 1;

    // global values
    if (name inside {"fs", "steps", "vref", "rsum", "noise", "sustain_g", "sustain_amp"}) begin
      if (suffix.len() > 0) return 0;
      case (name)
        "fs": fs = value;
        "steps": steps = $rtoi(value);
        "vref": vref = value;
        "rsum": rsum = value;
        "sustain_g": sustain_g = value;
        "sustain_amp": sustain_amp = value;
        default: noise = value;
      endcase
      return 1;
    end

    // trim tables, trim_rppd_c00 to trim_rhigh_c31
    if (suffix.len() == 0 && (name.substr(0, 10) == "trim_rppd_c" && name.len() == 13
                              || name.substr(0, 11) == "trim_rhigh_c" && name.len() == 14)) begin
      int tens;
      int units;
      tens = int'(name[name.len() - 2]) - 48;
      units = int'(name[name.len() - 1]) - 48;
      if (tens < 0 || tens > 9 || units < 0 || units > 9 || 10 * tens + units >= CODES) return 0;
      if (name[6] == "p") trim_rppd[10 * tens + units] = value;
      else trim_rhigh[10 * tens + units] = value;
      return 1;
    end

    // decision law points, decision_y_00 and decision_delay_00 to _07
    if (suffix.len() == 0 && (name.len() == 13 && name.substr(0, 10) == "decision_y_"
                              || name.len() == 17 && name.substr(0, 14) == "decision_delay_")) begin
      int tens;
      int units;
      int point;
      tens = int'(name[name.len() - 2]) - 48;
      units = int'(name[name.len() - 1]) - 48;
      if (tens < 0 || tens > 9 || units < 0 || units > 9) return 0;
      point = 10 * tens + units;
      if (point >= LAW_POINTS) return 0;
      if (name.len() == 13) begin
        if (decision_y_set[point]) return 0;
        decision_y[point] = value;
        decision_y_set[point] = 1'b1;
      end else begin
        if (decision_delay_set[point]) return 0;
        decision_delay[point] = value;
        decision_delay_set[point] = 1'b1;
      end
      return 1;
    end

    // one value a path
    if (name inside {"g1", "gd", "g1b", "gb1", "cb1", "gm1", "gm2", "gdy", "loop_delay",
                     "gd_delay", "y_pole", "offset"}) begin
      if (suffix.len() > 1) return 0;
      for (int p = path_first; p <= path_last; p++)
        case (name)
          "g1": g1[p] = value;
          "gd": gd[p] = value;
          "g1b": g1b[p] = value;
          "gb1": gb1[p] = value;
          "cb1": cb1[p] = value;
          "gm1": gm1[p] = value;
          "gm2": gm2[p] = value;
          "gdy": gdy[p] = value;
          "loop_delay": loop_delay[p] = value;
          "gd_delay": gd_delay[p] = value;
          "y_pole": y_pole[p] = value;
          default: offset[p] = value;
        endcase
      return 1;
    end

    // one value a node
    if (name inside {"g2", "gc", "c"}) begin
      if (suffix.len() == 1) return 0;
      for (int s = stage_first; s <= stage_last; s++)
        for (int p = path_first; p <= path_last; p++)
          case (name)
            "g2": g2[s][p] = value;
            "gc": gc[s][p] = value;
            default: c[s][p] = value;
          endcase
      return 1;
    end
    return 0;
  endfunction

  // read 'key = value' lines, bare keys before suffixed ones
  task automatic load(string file_name);
    int file;
    int line_number;
    int count;
    string line;
    string key;
    real value;
    string keys[$];
    real values[$];

    file = $fopen(file_name, "r");
    if (file == 0) $fatal(1, "durqan_model: cannot open parameter file %s", file_name);
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      count = $sscanf(line, "%s = %f", key, value);
      if (count <= 0 || key.len() == 0 || key[0] == "#") continue;
      if (count != 2) $fatal(1, "durqan_model: %s:%0d: expected 'key = value'", file_name, line_number);
      keys.push_back(key);
      values.push_back(value);
    end
    $fclose(file);

    for (int pass = 0; pass < 2; pass++)
      foreach (keys[k]) begin
        string name;
        string suffix;
        split_key(keys[k], name, suffix);
        if ((suffix.len() == 0) != (pass == 0)) continue;
        if (!set_key(keys[k], values[k]))
          $fatal(1, "durqan_model: %s: unknown key %s", file_name, keys[k]);
      end
  endtask

  // seeded normal deviates (xorshift64*, Box-Muller)
  function automatic real uniform();
    longint unsigned x;
    random_state ^= random_state >> 12;
    random_state ^= random_state << 25;
    random_state ^= random_state >> 27;
    x = random_state * 64'h2545F4914F6CDD1D;
    return (real'(x >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real normal();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  // check the decision law: whole points from 00 up, |Y| positive and rising
  task automatic check_decision_law();
    decision_points = 0;
    while (decision_points < LAW_POINTS && (decision_y_set[decision_points] || decision_delay_set[decision_points]))
      decision_points++;
    for (int k = 0; k < LAW_POINTS; k++) begin
      if (k >= decision_points && (decision_y_set[k] || decision_delay_set[k]))
        $fatal(1, "durqan_model: decision law point %0d follows a missing point", k);
      if (k < decision_points && !(decision_y_set[k] && decision_delay_set[k]))
        $fatal(1, "durqan_model: decision law point %0d needs both decision_y and decision_delay", k);
      if (k < decision_points && decision_y[k] <= 0.0)
        $fatal(1, "durqan_model: decision_y at point %0d is not positive", k);
      if (k > 0 && k < decision_points && decision_y[k] <= decision_y[k - 1])
        $fatal(1, "durqan_model: decision_y does not rise at point %0d", k);
      if (k < decision_points && decision_delay[k] != decision_delay[k])
        $fatal(1, "durqan_model: decision_delay at point %0d is not a number", k);
    end
  endtask

  // extra delay of a DAC edge after a decision on |Y|
  // The law is linear in ln |Y| between its points, as a latch's regeneration time is, and flat
  // outside them; with no points it is zero.
  function automatic real decision_extra(real level);
    real share;
    if (decision_points == 0) return 0.0;
    if (level <= decision_y[0]) return decision_delay[0];
    for (int k = 1; k < decision_points; k++)
      if (level <= decision_y[k]) begin
        share = $ln(level / decision_y[k - 1]) / $ln(decision_y[k] / decision_y[k - 1]);
        return decision_delay[k - 1] + share * (decision_delay[k] - decision_delay[k - 1]);
      end
    return decision_delay[decision_points - 1];
  endfunction

  // negative conductance of each sustaining cell at a stage-1 amplitude
  function automatic real sustain_conductance(real amplitude);
    real share;
    if (sustain_now == 0.0) return 0.0;
    share = (sustain_amp - amplitude) / (SUSTAIN_SPAN * sustain_amp);
    if (share > 1.0) share = 1.0;
    if (share < 0.0) share = 0.0;
    return sustain_now * share;
  endfunction

  // transconductances at the present code and mode
  // Calibration mutes g1, gb1 and g1b's output and enables the sustaining cells.
  function automatic void set_mode();
    real rppd;
    real rhigh;
    rppd = trim_rppd[code];
    rhigh = trim_rhigh[code];
    for (int p = 0; p < 2; p++) begin
      g1_now[p] = cal ? 0.0 : g1[p] * rppd;
      g1b_now[p] = cal ? 0.0 : g1b[p] * rppd;
      gb1_now[p] = cal ? 0.0 : gb1[p] * rhigh;
      cb1_now[p] = cal ? 0.0 : cb1[p];
      gd_now[p] = gd[p] * rppd;
      gm1_now[p] = gm1[p] * rppd;
      gm2_now[p] = gm2[p] * rppd;
      gdy_now[p] = gdy[p] * rppd;
      for (int s = 0; s < 2; s++) begin
        g2_now[s][p] = g2[s][p] * rhigh;
        gc_now[s][p] = gc[s][p] * rppd;
      end
    end
    sustain_now = cal ? sustain_g : 0.0;
  endfunction

  // state derivative of x = {v1i, v1q, v2i, v2q, yi, yq}
  // gd sees the DAC gd_delay later than the DAC-to-Y path does.
  function automatic void slope(input real x[6], input real dac[2], input real dac_gd[2],
                                output real dx[6]);
    real vin[2];
    real sustain;
    vin[I] = vin_i + vin_noise[I];
    vin[Q] = vin_q + vin_noise[Q];

    // stage 2, with j gc V2 as -gc V2q into I and +gc V2i into Q
    dx[2] = (g1b_now[I] * x[0] - g2_now[1][I] * x[2] - gc_now[1][I] * x[3]) / c[1][I];
    dx[3] = (g1b_now[Q] * x[1] - g2_now[1][Q] * x[3] + gc_now[1][Q] * x[2]) / c[1][Q];

    // sustaining cells, regulated on the stage-1 amplitude
    sustain = sustain_conductance($sqrt(x[0] * x[0] + x[1] * x[1]));

    // stage 1, with gb1's transcapacitance from V2
    dx[0] = (g1_now[I] * vin[I] - gd_now[I] * dac_gd[I] - g2_now[0][I] * x[0] - gb1_now[I] * x[2]
             - cb1_now[I] * dx[2] - gc_now[0][I] * x[1] + sustain * x[0]) / c[0][I];
    dx[1] = (g1_now[Q] * vin[Q] - gd_now[Q] * dac_gd[Q] - g2_now[0][Q] * x[1] - gb1_now[Q] * x[3]
             - cb1_now[Q] * dx[3] + gc_now[0][Q] * x[0] + sustain * x[1]) / c[0][Q];

    // summing node and its pole
    for (int p = 0; p < 2; p++) begin
      real sum;
      sum = rsum * (gm1_now[p] * x[p] + gm2_now[p] * x[2 + p] - gdy_now[p] * dac[p]);
      dx[4 + p] = y_pole[p] > 0.0 ? (sum - x[4 + p]) / y_pole[p] : 0.0;
    end
  endfunction

  function automatic void rk4(input real dt, input real dac[2], input real dac_gd[2]);
    real x[6];
    real k1[6];
    real k2[6];
    real k3[6];
    real k4[6];
    real probe[6];

    x = '{v[0][I], v[0][Q], v[1][I], v[1][Q], y[I], y[Q]};
    slope(x, dac, dac_gd, k1);
    for (int k = 0; k < 6; k++) probe[k] = x[k] + 0.5 * dt * k1[k];
    slope(probe, dac, dac_gd, k2);
    for (int k = 0; k < 6; k++) probe[k] = x[k] + 0.5 * dt * k2[k];
    slope(probe, dac, dac_gd, k3);
    for (int k = 0; k < 6; k++) probe[k] = x[k] + dt * k3[k];
    slope(probe, dac, dac_gd, k4);
    for (int k = 0; k < 6; k++) x[k] += dt / 6.0 * (k1[k] + 2.0 * k2[k] + 2.0 * k3[k] + k4[k]);
    v[0][I] = x[0];
    v[0][Q] = x[1];
    v[1][I] = x[2];
    v[1][Q] = x[3];
    y[I] = x[4];
    y[Q] = x[5];
  endfunction

  // quantizer input just before a sampling edge, one clock after the last
  function automatic real y_now(int p);
    if (y_pole[p] > 0.0) return y[p];
    return rsum * (gm1_now[p] * v[0][p] + gm2_now[p] * v[1][p] - gdy_now[p] * dac_at(p, 1.0 / fs));
  endfunction

  // time after the last sampling edge at which a decision's DAC edge arrives through a delay
  function automatic real edge_time(int p, int age, real delay);
    return delay + edge_history[p][age] - age / fs;
  endfunction

  // DAC level of a path at a time tau after the last sampling edge, seen through a delay:
  // that of the newest decision whose edge has arrived
  function automatic real dac_after(int p, real tau, real delay);
    for (int age = 0; age < DEPTH - 1; age++)
      if (tau >= edge_time(p, age, delay)) return dac_history[p][age];
    return dac_history[p][DEPTH - 1];
  endfunction

  // In calibration the DAC leaves the loop: zero, or the I DAC at plus full scale while kick.
  function automatic real dac_at(int p, real tau);
    if (cal) return p == I && kick ? vref : 0.0;
    return dac_after(p, tau, loop_delay[p]);
  endfunction

  function automatic real dac_gd_at(int p, real tau);
    if (cal) return p == I && kick ? vref : 0.0;
    return dac_after(p, tau, loop_delay[p] + gd_delay[p]);
  endfunction

  // load parameters and clear states
  initial begin
    string file_name;
    int seed;
    set_defaults();
    if (!$value$plusargs("params=%s", file_name))
      $fatal(1, "durqan_model: give the parameter file as +params=FILE");
    load(file_name);
    check_decision_law();
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    random_state = 64'h9E3779B97F4A7C15 ^ longint'(seed);
    foreach (trim_rppd[k])
      if (trim_rppd[k] <= 0.0 || trim_rhigh[k] <= 0.0)
        $fatal(1, "durqan_model: trim scale at code %0d is not positive", k);
    if (steps < 16 || steps > 1024)
      $fatal(1, "durqan_model: steps = %0d is outside 16 to 1024", steps);
    for (int p = 0; p < 2; p++) begin
      real earliest;
      real latest;
      if (loop_delay[p] < 0.0 || loop_delay[p] * fs > DEPTH - 2)
        $fatal(1, "durqan_model: loop_delay %g s is outside 0 to %0d clocks", loop_delay[p], DEPTH - 2);
      if (gd_delay[p] < 0.0 || (loop_delay[p] + gd_delay[p]) * fs > DEPTH - 2)
        $fatal(1, "durqan_model: gd_delay %g s puts gd outside 0 to %0d clocks", gd_delay[p], DEPTH - 2);

      // every edge the law can give must stay inside the history
      earliest = loop_delay[p];
      latest = loop_delay[p] + gd_delay[p];
      for (int k = 0; k < decision_points; k++) begin
        if (loop_delay[p] + decision_delay[k] < earliest) earliest = loop_delay[p] + decision_delay[k];
        if (loop_delay[p] + gd_delay[p] + decision_delay[k] > latest)
          latest = loop_delay[p] + gd_delay[p] + decision_delay[k];
      end
      if (earliest < 0.0 || latest * fs > DEPTH - 2)
        $fatal(1, "durqan_model: decision_delay puts a DAC edge outside 0 to %0d clocks", DEPTH - 2);
      y[p] = 0.0;
      vin_noise[p] = 0.0;
      for (int s = 0; s < 2; s++) v[s][p] = 0.0;
      for (int k = 0; k < DEPTH; k++) begin
        dac_history[p][k] = 0.0;
        edge_history[p][k] = 0.0;
      end
    end
    q_i = 1'b0;
    q_q = 1'b0;
    phase = 0;
    set_mode();
    loaded = 1'b1;
  end

  // quantizer and DAC history
  // Each DAC edge comes the decision law's delay later for the |Y| that the comparator saw.
  always @(posedge clk) begin
    logic bit_i;
    logic bit_q;
    real decided_i;
    real decided_q;
    set_mode();
    decided_i = y_now(I) + offset[I];
    decided_q = y_now(Q) + offset[Q];
    bit_i = decided_i >= 0.0;
    bit_q = decided_q >= 0.0;

    // hold keeps the latches closed
    if (hold) begin
      bit_i = q_i;
      bit_q = q_q;
    end
    for (int p = 0; p < 2; p++)
      for (int k = DEPTH - 1; k > 0; k--) begin
        dac_history[p][k] = dac_history[p][k - 1];
        edge_history[p][k] = edge_history[p][k - 1];
      end
    dac_history[I][0] = bit_i ? vref : -vref;
    dac_history[Q][0] = bit_q ? vref : -vref;
    edge_history[I][0] = hold ? 0.0 : decision_extra(decided_i < 0.0 ? -decided_i : decided_i);
    edge_history[Q][0] = hold ? 0.0 : decision_extra(decided_q < 0.0 ? -decided_q : decided_q);
    q_i <= bit_i;
    q_q <= bit_q;

    // input noise, held for one clock
    vin_noise[I] = noise * $sqrt(fs / 2.0) * normal();
    vin_noise[Q] = noise * $sqrt(fs / 2.0) * normal();
    phase = 0;
  end

  // one sub-step, split where a DAC edge falls inside it
  task automatic advance();
    real step;
    real start;
    real stop;
    real edges[$];
    real dac[2];
    real dac_gd[2];

    step = 1.0 / (fs * steps);
    start = phase * step;
    stop = start + step;

    // collect the edges of both paths, as the DAC-to-Y path and as gd see them
    for (int p = 0; p < 2; p++) begin
      real delays[2];
      delays[0] = loop_delay[p];
      delays[1] = loop_delay[p] + gd_delay[p];
      for (int d = 0; d < 2; d++)
        for (int age = 0; age < DEPTH; age++) begin
          real switch_time;
          switch_time = edge_time(p, age, delays[d]);
          if (switch_time > start && switch_time < stop) edges.push_back(switch_time);
        end
    end
    edges.sort();
    edges.push_front(start);
    edges.push_back(stop);

    for (int k = 0; k + 1 < edges.size(); k++) begin
      real middle;
      if (edges[k + 1] <= edges[k]) continue;
      middle = 0.5 * (edges[k] + edges[k + 1]);
      for (int p = 0; p < 2; p++) begin
        dac[p] = dac_at(p, middle);
        dac_gd[p] = dac_gd_at(p, middle);
      end
      rk4(edges[k + 1] - edges[k], dac, dac_gd);
    end
  endtask

  // hold resets every state to vcm
  always @(posedge tick) begin
    set_mode();
    if (hold)
      for (int p = 0; p < 2; p++) begin
        y[p] = 0.0;
        for (int s = 0; s < 2; s++) v[s][p] = 0.0;
      end
    else
      advance();
    phase++;
  end

endmodule
