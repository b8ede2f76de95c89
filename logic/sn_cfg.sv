// =============================================================================
// sn_cfg.sv -- the channel's serial configuration register
// =============================================================================
// ---- word --------------------------------------------------------------------
// bit 7       range_b        0: range A (one SiPM), 1: range B (2p4s array)
// bit 6       reserved       shifted and passed on, not held
// bits 5:0    code           threshold DAC code, MSB first
// reset       code 21, range A (RESET_WORD)
// ---- frame rule --------------------------------------------------------------
// shift       sdi into stage 1 on sclk's rise while csb is low; stage 8
//             holds the first bit of the last eight (the word's MSB)
// sdo         its own flop, copies stage 8 on sclk's fall, so that a
//             chained register's stage 1 takes it on the next rise and
//             every register holds eight rising-edge stages (G5)
// load        at csb's rise, only when the frame's sclk rises are a
//             non-zero multiple of 8; otherwise the held word stays
// count       cleared while csb is high; read at csb's rise before
//             the clear lands (timed as hold by the flow)
`timescale 1ps/1fs

module sn_cfg (
  input  logic       rst_n,     // asynchronous, active low
  input  logic       sclk,
  input  logic       csb,
  input  logic       sdi,
  output logic       sdo,
  output logic [5:0] code,
  output logic       range_b
);

  localparam logic [7:0] RESET_WORD = 8'b0001_0101;  // range A, code 21

  // ---- shift stages -----------------------------------------------------------
  logic [7:0] stage;            // stage[0] is stage 1
  always_ff @(posedge sclk or negedge rst_n)
    if (!rst_n)    stage <= 8'd0;
    else if (!csb) stage <= {stage[6:0], sdi};

  // ---- sdo: falling-edge copy of stage 8 ---------------------------------------
  always_ff @(negedge sclk or negedge rst_n)
    if (!rst_n) sdo <= 1'b0;
    else        sdo <= stage[7];

  // ---- frame count, mod 8 --------------------------------------------------------
  logic       frame_n;          // low: reset or between frames
  logic [2:0] rises;            // sclk rises in this frame, mod 8
  logic       whole;            // rises a non-zero multiple of 8
  assign frame_n = rst_n & ~csb;
  always_ff @(posedge sclk or negedge frame_n)
    if (!frame_n) begin
      rises <= 3'd0;
      whole <= 1'b0;
    end else begin
      rises <= rises + 3'd1;
      whole <= (rises == 3'd7);
    end

  // ---- held word, loaded at csb's rise -------------------------------------------
  always_ff @(posedge csb or negedge rst_n)
    if (!rst_n) begin
      range_b <= RESET_WORD[7];
      code    <= RESET_WORD[5:0];
    end else if (whole) begin
      range_b <= stage[7];
      code    <= stage[5:0];
    end

endmodule
