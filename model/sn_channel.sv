// =============================================================================
// sn_channel.sv -- timed real-valued model of one Snitra channel
// =============================================================================
// ---- equations ---------------------------------------------------------------
// buffer        i_sig(t)  = I_rest[r] + sum_k pe_k I_pe[r] s_r(t - t_k)  uA
//               I_rest: its rest current out of isum (servo residual)
//               s_r: the 1-PE current out of isum, peak 1, per range r:
//               a table, then s_end * exp(-(t - t_end) / tau_r)
// DAC           i_thr     = code * LSB                                  uA
// discriminator i_trip    = i_thr - I_off      static trip
//               q(t)      = integral of (i_sig - i_trip), from the
//                           crossing, never below 0
//               decision  : q reaches Q_d at t_q, with overdrive
//                           i_od = i_sig - i_trip there
//               dout      : rises T_d0 + K_d / i_od after t_q
//               release   : i_sig under i_trip - I_hys; dout falls
//                           T_r0 later
// driver        outp      = dout after T_drv (rise) or T_drvf (fall)
// ---- parameters --------------------------------------------------------------
// fitted by benches/model.py from block runs at one corner; the file
// named by SN_PARAMS holds them and the two shape tables; the default,
// sn_channel_params.svh (tt, make model-params), needs -I model:
//   iverilog -g2012 -I model model/sn_channel.sv YOUR_BENCH.sv
`timescale 1ps/1fs
`ifndef SN_PARAMS
`define SN_PARAMS "sn_channel_params.svh"
`endif

module sn_channel (
  input  logic       hit,       // charge arrival: rising edge
  input  real        pe,        // its photoelectrons, read at the edge
  input  logic [5:0] code,      // threshold code
  input  logic       range_b,   // 0: range A, 1: range B
  output logic       dout,      // discriminator output
  output logic       outp,      // driver, differential pair
  output logic       outn,
  output real        i_sig_ua,  // buffer current out of isum
  output real        i_trip_ua  // static trip at this code
);
`include `SN_PARAMS

  // ---- step and arrivals -----------------------------------------------------
  localparam real DT     = 5.0;           // model step, ps
  localparam int  NHIT   = 16;            // arrivals held at once
  real   t_hit  [0:NHIT-1];               // arrival times, ps
  real   pe_hit [0:NHIT-1];               // their photoelectrons
  int    n_next = 0;                      // next slot
  real   q_fc   = 0.0;                    // overdrive charge, fC
  real   od_q   = 0.0;                    // overdrive at the decision, uA
  logic  fired  = 1'b0;                   // decided state
  logic  busy   = 1'b0;                   // stepping loop running
  real   t_last = -1.0e12;                // newest arrival, ps

  initial begin
    for (int k = 0; k < NHIT; k++) begin
      t_hit[k]  = -1.0e12;
      pe_hit[k] = 0.0;
    end
    dout = 1'b0; outp = 1'b0;
    i_sig_ua = 0.0; i_trip_ua = 0.0;
  end

  // ---- the 1-PE shape, linear between table points ----------------------------
  localparam real T_END = (SHAPE_N - 1) * SHAPE_DT_PS;  // table end, ps
  function automatic real shape (input logic rb, input real t_ps);
    real x, tau;
    int  j;
    if (t_ps <= 0.0) return 0.0;
    tau = rb ? TAU_B_PS : TAU_A_PS;
    if (t_ps >= T_END) begin              // tail past the table
      if (t_ps - T_END > 30.0 * tau) return 0.0;
      return (rb ? SHAPE_B[SHAPE_N - 1] : SHAPE_A[SHAPE_N - 1])
             * $exp(-(t_ps - T_END) / tau);
    end
    x = t_ps / SHAPE_DT_PS;
    j = $rtoi(x);
    if (rb) return SHAPE_B[j] + (x - j) * (SHAPE_B[j + 1] - SHAPE_B[j]);
    return SHAPE_A[j] + (x - j) * (SHAPE_A[j + 1] - SHAPE_A[j]);
  endfunction

  // ---- buffer: the pulses, and i_sig, at time t -----------------------------
  real p_ua = 0.0;                        // pulses alone
  function automatic real pulses_ua (input real t_ps);
    real ipe, s;
    ipe = range_b ? IPE_B_UA : IPE_A_UA;
    s = 0.0;
    for (int k = 0; k < NHIT; k++)
      s = s + pe_hit[k] * ipe * shape(range_b, t_ps - t_hit[k]);
    return s;
  endfunction
  function automatic real rest_ua ();
    return range_b ? IREST_B_UA : IREST_A_UA;
  endfunction

  // ---- DAC and static trip -----------------------------------------------------
  function automatic real trip_ua ();
    return code * LSB_UA - IOFF_UA;
  endfunction

  // ---- arrivals ----------------------------------------------------------------
  // recorded before the stepping loop looks (the kick): two blocks
  // waking on one edge run in either order
  event kick;
  always @(posedge hit) begin
    t_hit[n_next]  = $realtime;
    pe_hit[n_next] = pe;
    n_next = (n_next + 1) % NHIT;
    t_last = $realtime;
    -> kick;
  end

  // ---- discriminator: one step ---------------------------------------------
  // returns the trip time inside the step (ps), or -1
  function automatic real step (input real t_ps);
    real od, q_new;
    p_ua      = pulses_ua(t_ps);
    i_sig_ua  = rest_ua() + p_ua;
    i_trip_ua = trip_ua();
    od = i_sig_ua - i_trip_ua;
    if (!fired) begin
      q_new = q_fc + od * DT * 1.0e-3;    // uA x ps = 1e-3 fC
      if (q_new < 0.0) q_new = 0.0;
      if (q_new >= Q_D_FC && q_fc < Q_D_FC) begin
        step = t_ps - DT * (q_new - Q_D_FC) / (q_new - q_fc);
        od_q = od;
        q_fc = 0.0;
        return step;
      end
      q_fc = q_new;
    end
    return -1.0;
  endfunction

  // ---- stepping loop: runs while a pulse or a fired state lasts ---------------
  always @(kick or code or range_b) begin
    if (!busy) begin
      busy = 1'b1;
      while (busy) begin
        real t_now, t_tr;
        t_now = $realtime;
        t_tr  = step(t_now);
        if (t_tr >= 0.0) begin
          fired = 1'b1;
          dout <= #(t_tr + T_D0_PS + K_D_PSUA / od_q - t_now) 1'b1;
        end else if (fired && (i_sig_ua < i_trip_ua - IHYS_UA)) begin
          fired = 1'b0;
          dout <= #(T_R0_PS) 1'b0;
        end
        // stop once no pulse is left and the state is the rest's:
        // low with the trip above zero, or fired with it below
        if (t_now - t_last > T_END && p_ua < 1.0e-4
            && ((!fired && i_trip_ua >= rest_ua())
                || (fired && i_trip_ua - IHYS_UA <= rest_ua()))) begin
          busy = 1'b0;
          q_fc = 0.0;
        end
        else
          #(DT);
      end
    end
  end

  // ---- driver --------------------------------------------------------------------
  always @(dout) begin
    if (dout) outp <= #(T_DRV_PS)  1'b1;
    else      outp <= #(T_DRVF_PS) 1'b0;
  end
  assign outn = ~outp;

endmodule
