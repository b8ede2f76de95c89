// =============================================================================
// sn_channel_tb.sv -- the model's delay at given photoelectron counts
// =============================================================================
// ---- plusargs ----------------------------------------------------------------
// +range_b=R +code=C      the channel's setting
// +pe1=X +pe2=Y           photoelectrons of two arrivals, the second
//                         2 us after the first one's release
// ---- prints ------------------------------------------------------------------
// model_pe = X  model_delay_ps = D  model_tot_ps = T   one line each arrival
// 'model_error: ...' and $fatal when an input is missing, the output
// rests high, never fires within 50 ns or never releases within 1.9 us
`timescale 1ps/1fs

module sn_channel_tb;
  // ---- the channel ------------------------------------------------------------
  logic       hit = 1'b0;
  real        pe  = 0.0;
  logic [5:0] code;
  logic       range_b;
  wire        dout, outp, outn;
  real        i_sig_ua, i_trip_ua;

  sn_channel dut (.hit(hit), .pe(pe), .code(code), .range_b(range_b),
                  .dout(dout), .outp(outp), .outn(outn),
                  .i_sig_ua(i_sig_ua), .i_trip_ua(i_trip_ua));

  // ---- one arrival ----------------------------------------------------------
  task automatic arrival (input real x);
    real t_a, t_up;
    if (outp !== 1'b0) begin
      $display("model_error: the output rests at %b before the arrival", outp);
      $fatal(1);
    end
    pe  = x;
    hit = 1'b1;
    t_a = $realtime;
    fork
      begin : wait_up
        @(posedge outp);
        disable wait_dn;
      end
      begin : wait_dn
        #(50000);
        $display("model_error: %0.3f PE did not fire within 50 ns", x);
        $fatal(1);
      end
    join
    t_up = $realtime;
    fork
      begin : wait_rel
        @(negedge outp);
        disable wait_stuck;
      end
      begin : wait_stuck
        #(1900000);
        $display("model_error: %0.3f PE did not release within 1.9 us", x);
        $fatal(1);
      end
    join
    $display("model_pe = %0.4f  model_delay_ps = %0.3f  model_tot_ps = %0.3f",
             x, t_up - t_a, $realtime - t_up);
    hit = 1'b0;
  endtask

  // ---- sequence --------------------------------------------------------------
  initial begin
    int  c, r;
    real p1, p2;
    if (!$value$plusargs("code=%d", c) || !$value$plusargs("range_b=%d", r)
        || !$value$plusargs("pe1=%f", p1) || !$value$plusargs("pe2=%f", p2)) begin
      $display("model_error: plusargs code, range_b, pe1 and pe2 are needed");
      $fatal(1);
    end
    code    = c[5:0];
    range_b = r[0];
    #(100000);
    arrival(p1);
    #(2000000);
    arrival(p2);
    $finish;
  end
endmodule
