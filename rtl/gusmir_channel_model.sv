// gusmir_channel_model: behavioural model of the analog channel gusmir_channel (photocurrent in, RST, RSTB, HI, HIB, PRE in, CMP out; VDDA, VSSA, IREF and VTH omitted).
`timescale 1ns/1ps

module gusmir_channel_model (
    input  real  iph,   // photocurrent into IN, A (DETCOM to IN); 0 is dark
    input  logic rst,   // integrator reset, high = VINT held at VSSA
    input  logic rstb,  // its complement
    input  logic hi,    // range switch: high = C2 on VINT
    input  logic hib,   // hold switch: high = C2's plate held at VSSA
    output logic cmp,   // comparator: high once VINT has crossed VTH
    input  logic pre    // IN preset: high = IN at VDDA, X1 at VSSA
);

  `include "gusmir_channel_params.svh"

  localparam real V_TH = 0.8;      // comparator threshold, V (the bench's VTH)
  localparam real R_SH = 1e9;      // the detector's shunt, Ohm (the benches' photodiode)
  localparam real C_DET = 5e-12;   // the detector's capacitance, F (the benches' photodiode)
  localparam real DT = 10.0;       // the largest time step, ns

  // ------------------------------------------------------------ tables, interpolated in log x

  function automatic real interp_log(input real x, input int n, input int which);
    real xs, x0, x1, y0, y1;
    int k;
    begin
      xs = (x < 1e-30) ? 1e-30 : x;
      k = 0;
      while (k < n - 2 && xs > xtab(which, k + 1)) k = k + 1;
      x0 = xtab(which, k); x1 = xtab(which, k + 1);
      y0 = ytab(which, k); y1 = ytab(which, k + 1);
      if (xs <= x0) return y0;          // ends held, not extrapolated
      if (xs >= x1) return y1;
      return y0 + (y1 - y0) * ($ln(xs) - $ln(x0)) / ($ln(x1) - $ln(x0));
    end
  endfunction

  // table ids: 0 G(I), 1 V_det(I), 2 t_d(slope), 3 q_peak, 4 q_under, 5 q_lit, 6 q_dump,
  // 7 q_slow, 8 q_fall
  function automatic real xtab(input int which, input int k);
    case (which)
      0, 1:    return cmi_i[k];
      2:       return td_slope[k];
      default: return wake_i[k];
    endcase
  endfunction

  function automatic real ytab(input int which, input int k);
    case (which)
      0: return cmi_g[k];
      1: return cmi_v_det[k];
      2: return td_t[k];
      3: return wake_q_peak[k];
      4: return wake_q_under[k];
      5: return wake_q_lit[k];
      6: return wake_q_dump[k];
      7: return wake_q_slow[k];
      default: return wake_q_fall[k];
    endcase
  endfunction

  function automatic real gain(input real i);   return interp_log(i, N_CMI, 0); endfunction
  function automatic real v_det(input real i);  return interp_log(i, N_CMI, 1); endfunction
  function automatic real t_d(input real slope); return interp_log(slope, N_TD, 2); endfunction
  function automatic real wake(input real i, input int which); return interp_log(i, N_WAKE, which); endfunction

  // ------------------------------------------------------------ state

  real    t_last;       // time the state was last advanced to, ns
  real    i_now;        // the photocurrent since then, A
  real    vint;         // VINT, V
  real    vc2;          // C2's top plate when HI is low, V
  real    q_f, q_s;     // the held charge's fast and slow parts beyond q_lit, C
  real    q_held;       // the held charge, C
  logic   awake;        // the CMI's loop is awake (light has returned and q has passed q_peak)
  logic   tripped;      // VINT has crossed the threshold since the release
  logic   rng_hi;       // the range as HI sets it
  real    td_fall;      // CMP's fall delay, ns
  real    w_peak, w_under, w_lit, w_dump, w_fall, w_slow;   // the wake-up table at i_now
  real    y_wake;       // the light's charge since the loop woke or the light fell, C
  logic   fell;         // the last change was a fall of the light: the fall's record applies
  real    g_now, ie_low, ie_high;                   // G and I_eff (each range) at i_now
  logic   pre_on;       // the preset as it has been since t_last

  // the tables read once for each light, not once a step
  task automatic set_light(input real i);
    begin
      i_now = i;
      g_now = gain(i);
      ie_low = g_now * (i + v_det(i) / R_SH) - I_LEAK_LOW;
      ie_high = g_now * (i + v_det(i) / R_SH) - I_LEAK_HIGH;
      w_peak = wake(i, 3);
      w_under = wake(i, 4);
      w_lit = wake(i, 5);
      w_dump = wake(i, 6);
      w_slow = wake(i, 7);
      w_fall = wake(i, 8);
    end
  endtask

  function automatic real c_range();     return rng_hi ? C_HIGH : C_LOW; endfunction
  function automatic real q_inj(input real i);
    return rng_hi ? Q_INJ0_HIGH + Q_INJ_TAU_HIGH * i : Q_INJ0_LOW + Q_INJ_TAU_LOW * i;
  endfunction
  function automatic real i_eff();
    if (pre_on) return rng_hi ? -I_LEAK_HIGH : -I_LEAK_LOW;   // the preset: the CMI's output off
    return rng_hi ? ie_high : ie_low;
  endfunction

  // The preset: IN at DETCOM's level and X1 at VSSA, so nothing is held or owed and the loop
  // sleeps, as after long dark.
  task automatic preset_state;
    begin
      q_held = 0.0;
      q_f = 0.0;
      q_s = 0.0;
      awake = 1'b0;
      fell = 1'b0;
    end
  endtask

  // The held charge over dt s at the photocurrent i: returns its change, C.
  function automatic real hold_step(input real i, input real dt);
    real x, q_old, room, q_new, q_dump, q_fall, q_slow;
    begin
      q_old = q_held;
      if (i <= 0.0) begin
        awake = 1'b0;                       // dark: the loop sleeps, the detector lets go
        q_held = q_held * $exp(-dt / (C_DET * R_SH));
        return q_held - q_old;
      end
      x = i * dt;                           // the light's charge in this step
      if (!awake) begin
        room = w_peak - q_held;         // all the light is held until q_peak
        if (x < room) begin
          q_held = q_held + x;
          return x;
        end
        awake = 1'b1;                       // q_peak reached: the loop wakes and dumps
        x = x - room;
        q_held = w_peak;
        q_f = w_peak - w_under;
        q_s = w_under - w_lit;
        y_wake = 0.0;
        fell = 1'b0;
      end
      q_dump = fell ? DOWN_Q_DUMP : w_dump;
      q_fall = fell ? DOWN_Q_FALL : w_fall;
      q_slow = fell ? DOWN_Q_SLOW : w_slow;
      q_f = q_f * $exp(-x / q_dump);
      if (y_wake + x > q_fall)             // the refill, from the least q on
        q_s = q_s * $exp(-(y_wake + x - ((y_wake > q_fall) ? y_wake : q_fall)) / q_slow);
      y_wake = y_wake + x;
      q_new = w_lit + q_f + q_s;
      if (q_new - q_held > x) begin         // the loop holds at most all of the light
        q_s = q_s - (q_new - q_held - x);
        q_new = q_held + x;
      end
      q_held = q_new;
      return q_held - q_old;
    end
  endfunction

  // Advance every state from t_last to now, the inputs as they were.
  task automatic advance;
    real now, dt, dq, v0, c, r, tau, slope, t_x;
    begin
      now = $realtime;
      dt = (now - t_last) * 1e-9;
      if (dt > 0.0) begin
        dq = pre_on ? 0.0 : hold_step(i_now, dt);
        c = c_range();
        v0 = vint;
        if (rst) begin
          // the reset: M_RST, and M_HI with M_HOLD while both are on
          r = (rng_hi && hib) ? R_RST * R_HOLD / (R_RST + R_HOLD) : R_RST;
          vint = vint * $exp(-dt / (r * c));
          if (tripped && vint < V_TH + V_OS) begin
            tripped = 1'b0;
            cmp <= #(td_fall) 1'b0;
          end
        end else begin
          vint = vint + (i_eff() * dt - g_now * dq) / c;
          if (!tripped && vint >= V_TH + V_OS && v0 < V_TH + V_OS) begin
            tripped = 1'b1;
            slope = (vint - v0) / dt;
            t_x = (now - t_last) * (V_TH + V_OS - v0) / (vint - v0);   // ns after t_last
            cmp <= #(t_last + t_x + t_d(slope) * 1e9 - now) 1'b1;
          end
        end
        if (!rng_hi && hib)
          vc2 = vc2 * $exp(-dt / (R_HOLD * (C_HIGH - C_LOW)));
        t_last = now;
      end
    end
  endtask

  initial begin
    params_tables();
    t_last = 0.0;
    set_light(iph);
    vint = 0.0;
    vc2 = 0.0;
    rng_hi = 1'b0;
    tripped = 1'b0;
    cmp = 1'b0;
    td_fall = t_d(td_slope[N_TD - 1]) * 1e9;
    q_f = 0.0;
    q_s = 0.0;
    y_wake = 1.0;   // settled: long past the wake-up
    fell = 1'b0;
    // from the operating point, once every initial block has set its inputs (1 ps): in the
    // preset while PRE is high, else settled in the light and asleep in the dark
    #0.001;
    set_light(iph);
    pre_on = (pre === 1'b1);
    awake = (iph > 0.0);
    q_held = (iph > 0.0) ? w_lit : 0.0;
    if (pre_on) preset_state();
  end

  // the largest step: the integration and the held charge are advanced every DT
  always #(DT) advance();

  // a change of the light: advance under the old light, then keep q (its settled value moves)
  real d_fall;
  always @(iph) begin
    advance();
    if (awake && iph > 0.0 && i_now > 0.0) begin
      d_fall = q_held - wake(iph, 5);
      if (iph < i_now && d_fall > 0.0) begin       // a fall: too much given up, then taken back
        q_f = d_fall * (1.0 + DOWN_Q_OVER / DOWN_Q_REL);
        q_s = -d_fall * DOWN_Q_OVER / DOWN_Q_REL;
        y_wake = 0.0;
        fell = 1'b1;
      end else begin
        q_s = q_s + w_lit - wake(iph, 5);
      end
    end
    set_light(iph);
  end

  // RST: the release applies the measured injection, in the range that HI sets
  always @(rst) begin
    advance();
    if (!rst) vint = vint - q_inj(i_now) / c_range();
  end

  // HI: C2 joins VINT (their charges shared) or leaves it at VINT's voltage
  always @(hi) begin
    advance();
    if (hi && !rng_hi) vint = (C_LOW * vint + (C_HIGH - C_LOW) * vc2) / C_HIGH;
    if (!hi && rng_hi) vc2 = vint;
    rng_hi = hi;
  end

  always @(hib) advance();

  // PRE: the state is held at the preset while it is high; its fall leaves the loop asleep
  always @(pre) begin
    advance();
    pre_on = (pre === 1'b1);
    if (pre_on) preset_state();
  end

  // RSTB must be RST's complement once both have settled
  always @(rst or rstb) #1 if (rst === rstb)
    $display("gusmir_channel_model: RST and RSTB equal (%b) at %0t", rst, $time);

endmodule
