// PRBS7 loopback through every row cell of the bridge. A generator
// (x^7 + x^6 + 1) drives the CML transmitter, whose pair drives the receiver,
// and the receiver's output runs through the chain epb_inv_1 to epb_inv_16.
// Transmitter and receiver keep the sense of the data and the chain has five
// stages, so the checker takes the inverse of the chain's output. It predicts
// each received bit from the seven before it, and any mismatch after it has
// filled sets error until reset.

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

  // CML link, both converters on the bias cell's VBN
  wire vbn;
  wire line_p;
  wire line_n;
  wire [5:0] stage;

  (* keep, dont_touch = 1 *) epb_bias_1     bias        (.VBN(vbn));
  (* keep, dont_touch = 1 *) epb_cmos2cml_1 transmitter (.A(sent[0]), .VBN(vbn), .YP(line_p), .YN(line_n));
  (* keep, dont_touch = 1 *) epb_cml2cmos_1 receiver    (.AP(line_p), .AN(line_n), .VBN(vbn), .Y(stage[0]));

  // inverter chain, kept as placed cells
  (* keep, dont_touch = 1 *) epb_inv_1  chain_1  (.A(stage[0]), .Y(stage[1]));
  (* keep, dont_touch = 1 *) epb_inv_2  chain_2  (.A(stage[1]), .Y(stage[2]));
  (* keep, dont_touch = 1 *) epb_inv_4  chain_4  (.A(stage[2]), .Y(stage[3]));
  (* keep, dont_touch = 1 *) epb_inv_8  chain_8  (.A(stage[3]), .Y(stage[4]));
  (* keep, dont_touch = 1 *) epb_inv_16 chain_16 (.A(stage[4]), .Y(stage[5]));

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
