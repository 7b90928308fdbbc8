// PRBS7 loopback through every row cell of the bridge. A generator
// (x^7 + x^6 + 1) drives the chain epb_inv_1 to epb_inv_16 and the CML
// transmitter, and a self-synchronising checker predicts each received bit
// from the seven before it. The chain has five stages, so the checker takes
// its inverse. Any mismatch after the checker has filled sets error until reset.

module loopback (
  input  wire clk,
  input  wire rst_n,
  output reg  error
);

  // generator
  reg  [6:0] sent;
  wire       next_bit = sent[6] ^ sent[5];

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      sent <= 7'h7f;
    else
      sent <= {sent[5:0], next_bit};

  // inverter chain, kept as placed cells
  wire [5:0] stage;
  assign stage[0] = sent[0];

  (* keep, dont_touch = 1 *) epb_inv_1  chain_1  (.A(stage[0]), .Y(stage[1]));
  (* keep, dont_touch = 1 *) epb_inv_2  chain_2  (.A(stage[1]), .Y(stage[2]));
  (* keep, dont_touch = 1 *) epb_inv_4  chain_4  (.A(stage[2]), .Y(stage[3]));
  (* keep, dont_touch = 1 *) epb_inv_8  chain_8  (.A(stage[3]), .Y(stage[4]));
  (* keep, dont_touch = 1 *) epb_inv_16 chain_16 (.A(stage[4]), .Y(stage[5]));

  // CML transmitter on the sent bits, biased by its own cell. Its outputs stay
  // open, because a CMOS port buffer on a CML wire would always read 1.
  wire vbn;

  (* keep, dont_touch = 1 *) epb_bias_1     bias        (.VBN(vbn));
  (* keep, dont_touch = 1 *) epb_cmos2cml_1 transmitter (.A(sent[0]), .VBN(vbn), .YP(), .YN());

  // checker
  wire       received = ~stage[5];
  reg  [6:0] history;
  reg  [2:0] filled;
  wire       expected = history[6] ^ history[5];
  wire       locked   = (filled == 3'd7);

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history <= 7'h00;
      filled  <= 3'd0;
      error   <= 1'b0;
    end else begin
      history <= {history[5:0], received};
      if (!locked)
        filled <= filled + 3'd1;
      if (locked && received != expected)
        error <= 1'b1;
    end

endmodule
