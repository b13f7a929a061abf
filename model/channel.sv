`timescale 1ps/1fs
// Channel by superposition of its step response

module model_channel #(
  parameter bit DC_START = 0
) (
  input  logic loaded,
  input  int   sample,
  input  real  current_ma,
  input  real  ramp_ps,
  input  real  gm1_fraction,
  input  real  gm2_lag_ps,
  input  real  tap_ma,
  input  real  tap_ramp_ps,
  input  real  tap_delay_ps,
  input  real  tap_fraction,
  output real  dc_v_per_ma,
  output real  peak_ps,
  output real  diff_v
);

  // Each change of the stage's current is kept for HEAD ps and looked up in a table of the
  // far-end response at STEP ps. Older changes go into TERMS decaying exponentials fitted to
  // the file's skin tail, because the step still creeps toward DC for tens of ns.
  // Changes and samples fall on the table's 1 ps grid, so a lookup needs no interpolation.
  localparam real     STEP = 1.0;  // the sum below indexes the table in ps
  localparam realtime UI = 400.0;
  localparam realtime HEAD = 8000.0;
  localparam int      POINTS = 8001;
  localparam int      TERMS = 4;  // written out in the sum below
  localparam int      FIT_POINTS = 120;
  localparam int      FILE_POINTS = 400000;
  localparam int      SHAPES = 24;
  localparam int      EVENTS = 1024;

  // step response as read, times in ps, volts for 1 mA
  real file_time [0:FILE_POINTS-1];
  real file_volts [0:FILE_POINTS-1];
  int  file_count;
  real step_head [0:POINTS-1];
  real final_v;

  // tail fit, e(t) = sum c_j exp(-(t - HEAD) / tau_j)
  real tail_tau [0:TERMS-1];
  real tail_amplitude [0:TERMS-1];

  // far-end response to a 1 mA change of the stage's current, one table a shape
  real shape_table [0:SHAPES*POINTS-1];
  real shape_ramp [0:SHAPES-1];
  real shape_fraction [0:SHAPES-1];
  real shape_lag [0:SHAPES-1];
  real shape_start [0:SHAPES-1];
  real shape_weight [0:SHAPES*TERMS-1];
  real shape_peak [0:SHAPES-1];
  int  shape_count;
  int  shape_now;
  int  tap_shape_now;
  real main_start_ps;
  real tap_start_ps;

  // changes of current still in the head, kept from oldest to oldest + count - 1
  realtime event_time [0:EVENTS-1];
  real     event_delta [0:EVENTS-1];
  int      event_shape [0:EVENTS-1];
  longint  event_offset [0:EVENTS-1];
  int      oldest;
  int      count;
  real     held_ma;
  real     held_tap_ma;

  // changes retired into the tail
  real     retired_ma;
  real     accumulator [0:TERMS-1];
  real     decay [0:TERMS-1];
  realtime accumulator_time;
  realtime decay_step;

  bit ready;

  // Read the step response file
  task automatic read_file();
    string file_name;
    string line;
    int    file;
    int    fields;
    int    line_number;
    real   time_s;
    real   volts;
    string extra;
    if (!$value$plusargs("channel=%s", file_name))
      $fatal(1, "model_channel: no +channel=FILE");
    file = $fopen(file_name, "r");
    if (file == 0)
      $fatal(1, "model_channel: can't open %s", file_name);
    file_count = 0;
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      if (line.len() == 0 || line[0] == 8'h23 || line[0] == 8'h0a)
        continue;
      fields = $sscanf(line, "%f %f %s", time_s, volts, extra);
      if (fields != 2)
        $fatal(1, "model_channel: %s line %0d is not two numbers: %s", file_name, line_number, line);
      assert (file_count < FILE_POINTS) else $fatal(1, "model_channel: %s has over %0d points", file_name, FILE_POINTS);
      if (file_count > 0)
        assert (time_s * 1.0e12 > file_time[file_count - 1])
          else $fatal(1, "model_channel: %s line %0d: time does not rise", file_name, line_number);
      file_time[file_count] = time_s * 1.0e12;
      file_volts[file_count] = volts;
      file_count++;
    end
    $fclose(file);
    assert (file_count > 100) else $fatal(1, "model_channel: %s holds only %0d points", file_name, file_count);
    assert (file_time[file_count - 1] > 4 * HEAD)
      else $fatal(1, "model_channel: %s ends at %g ps, too short for the tail", file_name, file_time[file_count - 1]);
    final_v = file_volts[file_count - 1];
    assert (final_v > 0.0) else $fatal(1, "model_channel: %s settles at %g V, not above 0", file_name, final_v);
    $display("model_channel: %s, %0d points to %g ns, %g V at the end for 1 mA",
             file_name, file_count, file_time[file_count - 1] / 1000.0, final_v);
  endtask

  // Step response at a time in ps, by linear interpolation
  function automatic real file_at(real time_ps);
    int low;
    int high;
    int middle;
    if (time_ps <= file_time[0])
      return 0.0;
    if (time_ps >= file_time[file_count - 1])
      return final_v;
    low = 0;
    high = file_count - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (file_time[middle] <= time_ps)
        low = middle;
      else
        high = middle;
    end
    return file_volts[low] + (file_volts[high] - file_volts[low])
           * (time_ps - file_time[low]) / (file_time[high] - file_time[low]);
  endfunction

  // Fit the tail beyond HEAD by least squares, time constants spread over the file
  task automatic fit_tail();
    real normal [0:TERMS-1][0:TERMS];
    real basis [0:TERMS-1];
    real fit_time;
    real residual;
    real factor;
    real worst;
    real span;
    int  pivot;
    span = file_time[file_count - 1];
    for (int term = 0; term < TERMS; term++)
      tail_tau[term] = (HEAD / 2.0) * $pow((span / 1.5) / (HEAD / 2.0), term / real'(TERMS - 1));
    for (int row = 0; row < TERMS; row++)
      for (int column = 0; column <= TERMS; column++)
        normal[row][column] = 0.0;

    // normal equations on a logarithmic grid of times
    for (int point = 0; point < FIT_POINTS; point++) begin
      fit_time = HEAD * $pow(span / HEAD, point / real'(FIT_POINTS - 1));
      residual = final_v - file_at(fit_time);
      for (int term = 0; term < TERMS; term++)
        basis[term] = $exp(-(fit_time - HEAD) / tail_tau[term]);
      for (int row = 0; row < TERMS; row++) begin
        for (int column = 0; column < TERMS; column++)
          normal[row][column] += basis[row] * basis[column];
        normal[row][TERMS] += basis[row] * residual;
      end
    end

    // Gaussian elimination with partial pivoting
    for (int column = 0; column < TERMS; column++) begin
      pivot = column;
      for (int row = column + 1; row < TERMS; row++)
        if ($abs(normal[row][column]) > $abs(normal[pivot][column]))
          pivot = row;
      for (int entry = 0; entry <= TERMS; entry++) begin
        factor = normal[column][entry];
        normal[column][entry] = normal[pivot][entry];
        normal[pivot][entry] = factor;
      end
      assert ($abs(normal[column][column]) > 1.0e-30) else $fatal(1, "model_channel: tail fit is singular");
      for (int row = 0; row < TERMS; row++)
        if (row != column) begin
          factor = normal[row][column] / normal[column][column];
          for (int entry = column; entry <= TERMS; entry++)
            normal[row][entry] -= factor * normal[column][entry];
        end
    end
    for (int term = 0; term < TERMS; term++)
      tail_amplitude[term] = normal[term][TERMS] / normal[term][term];

    // report the worst error of the fit
    worst = 0.0;
    for (int point = 0; point < FIT_POINTS; point++) begin
      fit_time = HEAD * $pow(span / HEAD, point / real'(FIT_POINTS - 1));
      residual = final_v - file_at(fit_time);
      for (int term = 0; term < TERMS; term++)
        residual -= tail_amplitude[term] * $exp(-(fit_time - HEAD) / tail_tau[term]);
      if ($abs(residual) > worst)
        worst = $abs(residual);
    end
    $display("model_channel: tail beyond %g ns fitted with %0d exponentials, worst error %.2f %% of the final value",
             HEAD / 1000.0, TERMS, 100.0 * worst / final_v);
    assert (worst < 0.01 * final_v) else $fatal(1, "model_channel: the tail fit misses by %g V", worst);
  endtask

  // Share of a change delivered along the ramp, a given number of points after it starts
  function automatic real ramp_share(int point, int ramp_points);
    if (point <= 0)
      return 0.0;
    return (point >= ramp_points) ? 1.0 : point / real'(ramp_points);
  endfunction

  // Build the far-end response to one change of the stage's current
  // The stage delivers u(t) = r1 ramp(t - s) + (1 - r1) ramp(t - s - lag) of the change, where
  // ramp(t) is the Gm1 edge, the Gm2 pair follows it lag later and s is the start against the
  // bit edge. The tap is a shape of its own with r1 = 1. The far end is the step response
  // convolved with u'(t), so the ramp averages the step over the edge.
  function automatic int shape_index(real ramp, real fraction, real lag, real start);
    real sum [0:POINTS-1];
    real running;
    real averaged [0:POINTS-1];
    real started;
    real lagged;
    real previous;
    real delivered;
    real weight;
    real closed;
    int  ramp_points;
    int  lag_points;
    int  start_points;
    int  base;
    for (int shape = 0; shape < shape_count; shape++)
      if (shape_ramp[shape] == ramp && shape_fraction[shape] == fraction && shape_lag[shape] == lag
          && shape_start[shape] == start)
        return shape;
    assert (shape_count < SHAPES) else $fatal(1, "model_channel: more than %0d stage shapes", SHAPES);
    assert (ramp > 0.0 && lag >= 0.0 && fraction > 0.0 && fraction <= 1.0 && start >= 0.0 && start < UI)
      else $fatal(1, "model_channel: bad stage shape (ramp %g ps, Gm1 fraction %g, Gm2 lag %g ps, start %g ps)",
                  ramp, fraction, lag, start);

    base = shape_count * POINTS;
    ramp_points = $rtoi(ramp / STEP + 0.5);
    if (ramp_points < 1)
      ramp_points = 1;
    lag_points = $rtoi(lag / STEP + 0.5);
    start_points = $rtoi(start / STEP + 0.5);

    // running sum of the step, then the ramp average, once as it is and once lagged
    running = 0.0;
    for (int point = 0; point < POINTS; point++) begin
      running += step_head[point];
      sum[point] = running;
    end
    for (int point = 0; point < POINTS; point++)
      averaged[point] = (sum[point] - (point >= ramp_points ? sum[point - ramp_points] : 0.0)) / ramp_points;
    for (int point = 0; point < POINTS; point++) begin
      started = (point >= start_points) ? averaged[point - start_points] : 0.0;
      lagged = (point >= start_points + lag_points) ? averaged[point - start_points - lag_points] : 0.0;
      shape_table[base + point] = fraction * started + (1.0 - fraction) * lagged;
    end

    // weights of the tail: integral of u'(t) exp(t / tau_j), then scaled to meet the table at HEAD
    for (int term = 0; term < TERMS; term++) begin
      weight = 0.0;
      previous = 0.0;
      for (int point = 1; point < POINTS; point++) begin
        delivered = fraction * ramp_share(point - start_points, ramp_points)
                    + (1.0 - fraction) * ramp_share(point - start_points - lag_points, ramp_points);
        weight += (delivered - previous) * $exp(point * STEP / tail_tau[term] - HEAD / tail_tau[term]);
        previous = delivered;
      end
      shape_weight[shape_count * TERMS + term] = tail_amplitude[term] * weight;
    end
    closed = 0.0;
    for (int term = 0; term < TERMS; term++)
      closed += shape_weight[shape_count * TERMS + term];
    for (int term = 0; term < TERMS; term++)
      shape_weight[shape_count * TERMS + term] *= (final_v - shape_table[base + POINTS - 1]) / closed;

    // peak of the one-UI pulse, where the receiver samples by default
    shape_peak[shape_count] = UI;
    for (int point = $rtoi(UI / STEP); point < POINTS; point++)
      if (shape_table[base + point] - shape_table[base + point - $rtoi(UI / STEP)]
          > shape_table[base + $rtoi(shape_peak[shape_count] / STEP)]
            - shape_table[base + $rtoi(shape_peak[shape_count] / STEP) - $rtoi(UI / STEP)])
        shape_peak[shape_count] = point * STEP;

    shape_ramp[shape_count] = ramp;
    shape_fraction[shape_count] = fraction;
    shape_lag[shape_count] = lag;
    shape_start[shape_count] = start;
    $display("model_channel: stage shape %0d: Gm1 %.1f %% with a %g ps ramp from %g ps, Gm2 %g ps later, pulse peak at %g ps",
             shape_count, 100.0 * fraction, ramp, start, lag, shape_peak[shape_count]);
    shape_count++;
    return shape_count - 1;
  endfunction

  // Peak of the one-UI pulse of the main pairs less the tap's, which follows one UI later
  function automatic real combined_peak(int main, int tap, real fraction);
    int  ui_points;
    real best;
    real pulse;
    real peak;
    ui_points = $rtoi(UI / STEP);
    best = -1.0e30;
    peak = UI;
    for (int point = ui_points; point < POINTS; point++) begin
      pulse = shape_table[main * POINTS + point] - shape_table[main * POINTS + point - ui_points]
              - fraction * (shape_table[tap * POINTS + point - ui_points]
                            - (point >= 2 * ui_points ? shape_table[tap * POINTS + point - 2 * ui_points] : 0.0));
      if (pulse > best) begin
        best = pulse;
        peak = point * STEP;
      end
    end
    return peak;
  endfunction

  // Take the shapes of the present trim and weight
  // Both pairs change on the same bit edge. The tap's ramp is placed tap_delay_ps behind the
  // middle of Gm1's ramp, and where that puts its start before the bit edge the main shape
  // starts late by as much instead, because a shape can't start before its change.
  task automatic select_shapes();
    real start;
    // The tap's shape is kept with the tap off too, so that a change of weight in the same time
    // step as a change of the tap's current finds one.
    start = tap_delay_ps + ramp_ps / 2.0 - tap_ramp_ps / 2.0;
    main_start_ps = (start < 0.0 && tap_fraction > 0.0) ? $rtoi(-start / STEP + 0.5) * STEP : 0.0;
    tap_start_ps = (start > 0.0) ? $rtoi(start / STEP + 0.5) * STEP : 0.0;
    shape_now = shape_index(ramp_ps, gm1_fraction, gm2_lag_ps, main_start_ps);
    tap_shape_now = shape_index(tap_ramp_ps, 1.0, 0.0, tap_start_ps);
    if (tap_fraction > 0.0)
      peak_ps = combined_peak(shape_now, tap_shape_now, tap_fraction);
    else
      peak_ps = shape_peak[shape_now];
  endtask

  // Keep one change of current with its time and shape
  task automatic add_change(real delta, int shape);
    int slot;
    // move the live changes down when the array's end is reached
    if (oldest + count == EVENTS) begin
      for (int index = 0; index < count; index++) begin
        event_time[index] = event_time[oldest + index];
        event_delta[index] = event_delta[oldest + index];
        event_shape[index] = event_shape[oldest + index];
        event_offset[index] = event_offset[oldest + index];
      end
      oldest = 0;
    end
    assert (count < EVENTS) else $fatal(1, "model_channel: more than %0d changes within %g ns", EVENTS, HEAD / 1000.0);
    slot = oldest + count;
    event_time[slot] = $rtoi($realtime / STEP + 0.5) * STEP;
    event_delta[slot] = delta;
    event_shape[slot] = shape;
    event_offset[slot] = shape * POINTS - $rtoi(event_time[slot] / STEP);
    count++;
  endtask

  // Set up once the parameters are in
  initial begin
    ready = 1'b0;
    diff_v = 0.0;
    dc_v_per_ma = 0.0;
    oldest = 0;
    count = 0;
    held_ma = 0.0;
    held_tap_ma = 0.0;
    retired_ma = 0.0;
    accumulator_time = 0.0;
    decay_step = -1.0;
    peak_ps = 0.0;
    shape_count = 0;
    for (int term = 0; term < TERMS; term++)
      accumulator[term] = 0.0;
    read_file();
    for (int point = 0; point < POINTS; point++)
      step_head[point] = file_at(point * STEP);
    fit_tail();
    dc_v_per_ma = final_v;
    wait (loaded === 1'b1);
    #0;
    select_shapes();

    // A current set before now is either settled long ago or starts here.
    if (DC_START) begin
      retired_ma = held_ma + held_tap_ma;
    end else begin
      if (held_ma != 0.0)
        add_change(held_ma, shape_now);
      if (held_tap_ma != 0.0)
        add_change(held_tap_ma, tap_shape_now);
    end
    ready = 1'b1;
  end

  // Take the stage's shapes whenever the trim or the weight moves them
  always @(ramp_ps, gm1_fraction, gm2_lag_ps, tap_ramp_ps, tap_delay_ps, tap_fraction)
    if (ready)
      select_shapes();

  // Keep each change of the main pairs' and the tap's current
  always @(current_ma) begin
    if (ready && current_ma != held_ma)
      add_change(current_ma - held_ma, shape_now);
    held_ma = current_ma;
  end
  always @(tap_ma) begin
    if (ready && tap_ma != held_tap_ma)
      add_change(tap_ma - held_tap_ma, tap_shape_now);
    held_tap_ma = tap_ma;
  end

  // Far-end voltage at the sample instants
  // v(t) = sum over changes k of delta_k f(t - t_k), with f from the table within HEAD and
  // f_dc - sum_j w_j exp(-(t - t_k - HEAD) / tau_j) beyond it
  // Icarus spends about a microsecond on each statement here, so the four tail terms are
  // written out, the head is walked with repeat, and each change keeps its table offset
  // less its time, which leaves one index sum per change.
  realtime now;
  longint  now_points;
  real     value;
  int      slot;

  always @(sample) begin
    now_points = $rtoi($realtime / STEP + 0.5);
    now = now_points * STEP;
    if (ready) begin
      if (now - accumulator_time != decay_step) begin
        decay_step = now - accumulator_time;
        for (int term = 0; term < TERMS; term++)
          decay[term] = $exp(-decay_step / tail_tau[term]);
      end
      accumulator[0] *= decay[0];
      accumulator[1] *= decay[1];
      accumulator[2] *= decay[2];
      accumulator[3] *= decay[3];
      accumulator_time = now;

      // retire changes older than the head
      while (count > 0 && now - event_time[oldest] >= HEAD) begin
        for (int term = 0; term < TERMS; term++)
          accumulator[term] += event_delta[oldest] * shape_weight[event_shape[oldest] * TERMS + term]
                               * $exp(-(now - event_time[oldest] - HEAD) / tail_tau[term]);
        retired_ma += event_delta[oldest];
        oldest++;
        count--;
      end

      value = retired_ma * final_v - accumulator[0] - accumulator[1] - accumulator[2] - accumulator[3];
      slot = oldest;
      repeat (count) begin
        value += event_delta[slot] * shape_table[now_points + event_offset[slot]];
        slot++;
      end
      assert (value == value && value < 10.0 && value > -10.0)
        else $fatal(1, "model_channel: far-end voltage %g at %t", value, $realtime);
      diff_v = value;
    end
  end

endmodule
