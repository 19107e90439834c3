`include "constants.vams"
`include "disciplines.vams"

// electrode current of one site against code and phase

module stim_driver_model(we, ce, vddh, vss);
  inout we, ce, vddh, vss;
  electrical we, ce, vddh, vss;

  // reference and dac
  parameter real iref = 8e-6 from (0:inf);
  parameter real ratio = 4.0 from (0:inf);
  parameter real weight0 = 1.0 from [0:inf);
  parameter real weight1 = 2.0 from [0:inf);
  parameter real weight2 = 4.0 from [0:inf);
  parameter real weight3 = 8.0 from [0:inf);
  parameter real weight4 = 16.0 from [0:inf);
  parameter real weight5 = 32.0 from [0:inf);
  (*type="instance"*) parameter integer code = 63 from [0:63];

  // sink compliance, relative to the current at vfit across the sink
  parameter real lambda = 0.0;
  parameter real vknee = 0.1 from (0:inf);
  parameter real vfit = 1.2 from (0:inf);

  // bridge
  parameter real rtop = 200.0 from (0:inf);
  parameter real rdischarge = 2e3 from (0:inf);
  parameter real roff = 1e12 from (0:inf);

  // phase timing, from the release of PD
  parameter real release_time = 1e-6;
  parameter real period = 1e-6 from (0:inf);
  parameter real wake_cycles = 8.0 from (0:inf);
  parameter real stim_cycles = 20.0 from (0:inf);
  parameter real gap_cycles = 20.0 from [0:inf);
  parameter real reversal_cycles = 20.0 from (0:inf);
  parameter real discharge_cycles = 20.0 from [0:inf);
  parameter real edge_time = 2e-9 from (0:inf);
  parameter real break_time = 5e-9 from [0:inf);
  parameter real pulse_period = 0.0 from [0:inf);

  real full, stim_start, gap_start, reversal_start, discharge_start, discharge_end;
  real in_stim, in_reversal, floating, discharge, t, since, nearest;

  analog function real rise;
    input x;
    real x;
    rise = 0.5 * (1.0 + tanh(x));
  endfunction

  analog function real sink;
    input v, current, lambda, vknee, vfit;
    real v, current, lambda, vknee, vfit;
    sink = current * tanh(v / vknee) / tanh(vfit / vknee) * (1.0 + lambda * (v - vfit));
  endfunction

  analog begin
    full = iref / ratio * (weight0 * (code % 2) + weight1 * ((code / 2) % 2)
      + weight2 * ((code / 4) % 2) + weight3 * ((code / 8) % 2)
      + weight4 * ((code / 16) % 2) + weight5 * ((code / 32) % 2));

    stim_start = wake_cycles * period;
    gap_start = stim_start + stim_cycles * period;
    reversal_start = gap_start + gap_cycles * period;
    discharge_start = reversal_start + reversal_cycles * period;
    discharge_end = discharge_start + discharge_cycles * period;

    // a pulse train restarts the phases every pulse period, where every window is closed
    since = $abstime - release_time;
    if (pulse_period > 0.0 && since > 0.0)
      since = since - pulse_period * floor(since / pulse_period);
    t = since;

    // smooth phase windows, so the model stays continuous in time
    // short steps across each edge, so that the phase charge is integrated exactly
    nearest = min(min(abs(t - stim_start), abs(t - gap_start)),
      min(min(abs(t - reversal_start), abs(t - discharge_start)), abs(t - discharge_end)));
    if (nearest < 40.0 * edge_time + break_time)
      $bound_step(edge_time / 4.0);
    else if (nearest < 2.0 * period)
      $bound_step(10.0 * edge_time);
    else
      $bound_step(period);

    in_stim = rise((t - stim_start) / edge_time) - rise((t - gap_start) / edge_time);
    in_reversal = rise((t - reversal_start) / edge_time) - rise((t - discharge_start) / edge_time);
    // the discharge switches open before the phases start and close after they end
    floating = rise((t - stim_start + break_time) / edge_time)
      - rise((t - discharge_start - break_time) / edge_time);
    discharge = 1.0 - floating;

    // stim: ce to vddh, sink on we
    I(vddh, ce) <+ in_stim * V(vddh, ce) / rtop;
    I(we, vss) <+ in_stim * sink(V(we, vss), full, lambda, vknee, vfit);

    // reversal: we to vddh, sink on ce
    I(vddh, we) <+ in_reversal * V(vddh, we) / rtop;
    I(ce, vss) <+ in_reversal * sink(V(ce, vss), full, lambda, vknee, vfit);

    // discharge rail outside stim, gap and reversal
    I(we, vss) <+ discharge * V(we, vss) / rdischarge + V(we, vss) / roff;
    I(ce, vss) <+ discharge * V(ce, vss) / rdischarge + V(ce, vss) / roff;
  end
endmodule
