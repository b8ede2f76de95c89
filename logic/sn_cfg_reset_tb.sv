// =============================================================================
// sn_cfg_reset_tb.sv -- outputs known after reset, pins unknown
// =============================================================================
// ---- phases ------------------------------------------------------------------
// held         rst_n low; sclk, csb and sdi unknown, no clock edge
// clocked      the same after three sclk pulses (sclk back unknown):
//              the async reset must still hold every output
// released     rst_n high, pins idle (sclk low, csb high)
// ---- outputs counted ---------------------------------------------------------
// two chained registers: code[5:0], range_b, sdo (8 bits each);
// two channel models on them: dout, outp, outn (3 bits each)
// ---- prints ------------------------------------------------------------------
// 'unknown NAME in PHASE' for each unknown bit, 'outputs_checked = N'
// and 'unknown_outputs = N' (bits unknown, the three phases summed)
`timescale 1ps/1fs

module sn_cfg_reset_tb;
  localparam int TCK = 20000;             // sclk period, ps

  // ---- registers and channels ------------------------------------------------------
  logic       rst_n, sclk, csb, sdi;      // unknown at power-up
  wire        sdo0, sdo1;
  wire  [5:0] code0, code1;
  wire        rb0, rb1;
  sn_cfg u0 (.rst_n(rst_n), .sclk(sclk), .csb(csb), .sdi(sdi),  .sdo(sdo0),
             .code(code0), .range_b(rb0));
  sn_cfg u1 (.rst_n(rst_n), .sclk(sclk), .csb(csb), .sdi(sdo0), .sdo(sdo1),
             .code(code1), .range_b(rb1));
  logic       hit = 1'b0;
  real        pe  = 0.0;
  wire        dn0, dn1, p0, p1, n0, n1;
  real        is0, is1, it0, it1;
  sn_channel ch0 (.hit(hit), .pe(pe), .code(code0), .range_b(rb0),
                  .dout(dn0), .outp(p0), .outn(n0), .i_sig_ua(is0), .i_trip_ua(it0));
  sn_channel ch1 (.hit(hit), .pe(pe), .code(code1), .range_b(rb1),
                  .dout(dn1), .outp(p1), .outn(n1), .i_sig_ua(is1), .i_trip_ua(it1));

  // ---- counting unknown bits ---------------------------------------------------------
  int checked = 0;
  int unknown = 0;
  task automatic count (input string name, input logic [7:0] v, input int n,
                        input string phase);
    for (int k = 0; k < n; k++) begin
      checked++;
      if ($isunknown(v[k])) begin
        unknown++;
        $display("unknown %s[%0d] in %s", name, k, phase);
      end
    end
  endtask
  task automatic sweep (input string phase);
    count("u0.code",    {2'b00, code0}, 6, phase);
    count("u0.range_b", {7'd0,  rb0},   1, phase);
    count("u0.sdo",     {7'd0,  sdo0},  1, phase);
    count("u1.code",    {2'b00, code1}, 6, phase);
    count("u1.range_b", {7'd0,  rb1},   1, phase);
    count("u1.sdo",     {7'd0,  sdo1},  1, phase);
    count("ch0.out",    {5'd0, dn0, p0, n0}, 3, phase);
    count("ch1.out",    {5'd0, dn1, p1, n1}, 3, phase);
  endtask

  // ---- sequence ----------------------------------------------------------------------
  initial begin
    #(TCK) rst_n = 1'b0;                  // pins still unknown
    #(TCK);
    sweep("held");
    repeat (3) begin
      #(TCK / 2) sclk = 1'b1;
      #(TCK / 2) sclk = 1'b0;
    end
    sclk = 1'bx;
    #(TCK);
    sweep("clocked");
    sclk = 1'b0; csb = 1'b1; sdi = 1'b0;
    #(TCK) rst_n = 1'b1;
    #(4 * TCK);
    sweep("released");
    $display("outputs_checked = %0d", checked);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
