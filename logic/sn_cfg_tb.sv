// =============================================================================
// sn_cfg_tb.sv -- two chained registers driving the channel model
// =============================================================================
// ---- checks ------------------------------------------------------------------
// reset        both hold code 21, range A; sdo low
// frame16      one 16-bit frame: first 8 bits to the far register
// early_csb    the same with csb rising before sclk's last fall (G5)
// short        7 and 12 clocks, and none: both keep their words
// frame24      24 clocks: each loads the last 8 bits it received
// delay        each channel fires at 4 PE as a model set directly to
//              the expected code and range does, to the picosecond;
//              the loaded settings give different delays (not vacuous)
// nofire       code 63 holds 1 PE under the threshold
// ---- prints ------------------------------------------------------------------
// 'check NAME ok' or 'check NAME FAIL ...' a line, then 'checks = N'
// and 'failures = N'; 'delay_ps_FRAME_near|far = D' for each load fired
`timescale 1ps/1fs

module sn_cfg_tb;
  // ---- serial clock ------------------------------------------------------------
  localparam int TCK = 20000;             // sclk period, ps (50 MHz)

  // ---- two chained registers -----------------------------------------------------
  logic       rst_n;                    // pins unknown until the reset
  logic       sclk;
  logic       csb;
  logic       sdi;
  wire        sdo0, sdo1;
  wire  [5:0] code0, code1;
  wire        rb0, rb1;
  sn_cfg u0 (.rst_n(rst_n), .sclk(sclk), .csb(csb), .sdi(sdi),  .sdo(sdo0),
             .code(code0), .range_b(rb0));
  sn_cfg u1 (.rst_n(rst_n), .sclk(sclk), .csb(csb), .sdi(sdo0), .sdo(sdo1),
             .code(code1), .range_b(rb1));

  // ---- channels: two on the registers, two set directly --------------------------
  logic       hit = 1'b0;
  real        pe  = 0.0;
  logic [5:0] code_r0 = 6'd21, code_r1 = 6'd21;
  logic       rb_r0   = 1'b0,  rb_r1   = 1'b0;
  wire        out0, out1, outr0, outr1;
  wire        dn0, dn1, dnr0, dnr1, n0, n1, nr0, nr1;
  real        is0, is1, isr0, isr1, it0, it1, itr0, itr1;
  sn_channel ch0  (.hit(hit), .pe(pe), .code(code0),   .range_b(rb0),
                   .dout(dn0),  .outp(out0),  .outn(n0),
                   .i_sig_ua(is0),  .i_trip_ua(it0));
  sn_channel ch1  (.hit(hit), .pe(pe), .code(code1),   .range_b(rb1),
                   .dout(dn1),  .outp(out1),  .outn(n1),
                   .i_sig_ua(is1),  .i_trip_ua(it1));
  sn_channel chr0 (.hit(hit), .pe(pe), .code(code_r0), .range_b(rb_r0),
                   .dout(dnr0), .outp(outr0), .outn(nr0),
                   .i_sig_ua(isr0), .i_trip_ua(itr0));
  sn_channel chr1 (.hit(hit), .pe(pe), .code(code_r1), .range_b(rb_r1),
                   .dout(dnr1), .outp(outr1), .outn(nr1),
                   .i_sig_ua(isr1), .i_trip_ua(itr1));

  // ---- bookkeeping ---------------------------------------------------------------
  int  checks   = 0;
  int  failures = 0;
  task automatic check (input string name, input logic ok, input string why);
    checks++;
    if (ok === 1'b1) $display("check %s ok", name);
    else begin
      failures++;
      $display("check %s FAIL %s", name, why);
    end
  endtask

  // ---- a frame of n bits, first bit first ----------------------------------------
  // data changes on sclk's fall (here: half a period before each rise);
  // csb rises half a period after the last fall, or, with early set,
  // a quarter period after the last rise (before that fall)
  task automatic frame (input logic [31:0] bits, input int n, input logic early);
    csb = 1'b0;
    #(TCK);
    for (int k = 0; k < n; k++) begin
      sdi = bits[n - 1 - k];
      #(TCK / 2) sclk = 1'b1;
      if (early && k == n - 1) begin
        #(TCK / 4) csb = 1'b1;
        #(TCK / 4) sclk = 1'b0;
      end else
        #(TCK / 2) sclk = 1'b0;
    end
    #(TCK / 2) csb = 1'b1;
    #(TCK);
  endtask

  // ---- the held words against what is expected -----------------------------------
  function automatic logic [6:0] held (input logic r, input logic [5:0] c);
    return {r, c};
  endfunction
  task automatic expect_words (input string name, input logic [7:0] w0,
                               input logic [7:0] w1);
    logic ok;
    ok = (held(rb0, code0) === {w0[7], w0[5:0]})
      && (held(rb1, code1) === {w1[7], w1[5:0]});
    check(name, ok, $sformatf("near range %b code %0d, far range %b code %0d; expected %b %0d, %b %0d",
                              rb0, code0, rb1, code1, w0[7], w0[5:0], w1[7], w1[5:0]));
  endtask

  // ---- fire all four channels at x PE; times from the hit to outp's rise ---------
  real t_up [0:3];
  task automatic fire (input real x, input real t_max);
    real t_a;
    for (int k = 0; k < 4; k++) t_up[k] = -1.0;
    pe  = x;
    hit = 1'b1;
    t_a = $realtime;
    fork
      begin : watch
        fork
          begin @(posedge out0);  t_up[0] = $realtime - t_a; end
          begin @(posedge out1);  t_up[1] = $realtime - t_a; end
          begin @(posedge outr0); t_up[2] = $realtime - t_a; end
          begin @(posedge outr1); t_up[3] = $realtime - t_a; end
        join
      end
      begin : limit
        #(t_max);
      end
    join_any
    disable watch;
    hit = 1'b0;
    #(2000000);                           // release and tail, 2 us
  endtask

  // ---- loaded settings fire as the directly set ones do ---------------------------
  real d_seen [0:7];
  int  n_seen = 0;
  task automatic expect_delay (input string name, input logic [7:0] w0,
                               input logic [7:0] w1);
    logic ok;
    code_r0 = w0[5:0]; rb_r0 = w0[7];
    code_r1 = w1[5:0]; rb_r1 = w1[7];
    #(2000000);                           // settle after the change
    fire(4.0, 50000.0);
    ok = (t_up[0] > 0.0) && (t_up[1] > 0.0) && (t_up[2] > 0.0) && (t_up[3] > 0.0)
      && (t_up[0] - t_up[2] < 1.0) && (t_up[2] - t_up[0] < 1.0)
      && (t_up[1] - t_up[3] < 1.0) && (t_up[3] - t_up[1] < 1.0);
    check({"delay_", name}, ok,
          $sformatf("near %0.1f ps (expected %0.1f), far %0.1f ps (expected %0.1f)",
                    t_up[0], t_up[2], t_up[1], t_up[3]));
    $display("delay_ps_%s_near = %0.1f", name, t_up[0]);
    $display("delay_ps_%s_far = %0.1f", name, t_up[1]);
    d_seen[n_seen++] = t_up[0];
    d_seen[n_seen++] = t_up[1];
  endtask

  // ---- sequence --------------------------------------------------------------------
  localparam logic [7:0] WA = 8'b1011_0001;  // range B, code 49
  localparam logic [7:0] WB = 8'b0010_1010;  // range A, code 42
  localparam logic [7:0] WC = 8'b1000_1100;  // range B, code 12
  localparam logic [7:0] WD = 8'b0011_1111;  // range A, code 63
  localparam logic [7:0] WR = 8'b0001_0101;  // reset: range A, code 21
  initial begin
    #(TCK);
    rst_n = 1'b0; sclk = 1'b0; csb = 1'b1; sdi = 1'b0;
    #(TCK) rst_n = 1'b1;
    #(TCK);

    // reset
    expect_words("reset", WR, WR);
    check("reset_sdo", (sdo0 === 1'b0) && (sdo1 === 1'b0),
          $sformatf("sdo %b %b", sdo0, sdo1));
    expect_delay("reset", WR, WR);

    // one 16-bit frame loads both
    frame({16'd0, WA, WB}, 16, 1'b0);
    expect_words("frame16", WB, WA);
    expect_delay("frame16", WB, WA);

    // csb before the last fall: the same words
    frame({16'd0, WC, WD}, 16, 1'b1);
    expect_words("early_csb", WD, WC);

    // short frames keep both words
    frame({24'd0, 8'hff}, 7, 1'b0);
    expect_words("short7", WD, WC);
    frame({20'd0, 12'habc}, 12, 1'b0);
    expect_words("short12", WD, WC);
    frame(32'd0, 0, 1'b0);
    expect_words("short0", WD, WC);

    // 24 clocks: the last 8 bits each register received
    frame({8'd0, 8'h5a, WB, WA}, 24, 1'b0);
    expect_words("frame24", WA, WB);
    expect_delay("frame24", WA, WB);

    // code 63 in range A: 1 PE stays under the threshold
    frame({16'd0, WD, WD}, 16, 1'b0);
    expect_words("frame16_63", WD, WD);
    code_r0 = WD[5:0]; rb_r0 = WD[7];
    code_r1 = WD[5:0]; rb_r1 = WD[7];
    #(2000000);
    fire(1.0, 50000.0);
    check("nofire_63", (t_up[0] < 0.0) && (t_up[1] < 0.0) && (t_up[2] < 0.0) && (t_up[3] < 0.0),
          $sformatf("times %0.1f %0.1f %0.1f %0.1f ps", t_up[0], t_up[1], t_up[2], t_up[3]));

    // the loaded settings moved the delay
    begin
      real lo, hi;
      lo = d_seen[0]; hi = d_seen[0];
      for (int k = 1; k < n_seen; k++) begin
        if (d_seen[k] < lo) lo = d_seen[k];
        if (d_seen[k] > hi) hi = d_seen[k];
      end
      check("delay_moves", (hi - lo) > 50.0,
            $sformatf("delays %0.1f to %0.1f ps over the loaded settings", lo, hi));
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
