module twinport_port (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clr_n,
  input  logic       ce,
  input  logic       we,
  input  logic [5:0] addr,
  input  logic [3:0] d,
  output logic       go,
  output logic       we_q,
  output logic [3:0] row,
  output logic [3:0] col,
  output logic [3:0] d_q
);

  // the timer ends the access through clr_n, which clears go alone
  logic go_reset_n;
  assign go_reset_n = rst_n & clr_n;

  always_ff @(posedge clk or negedge go_reset_n) begin
    if (!go_reset_n)
      go <= 1'b0;
    else
      go <= ce;
  end

  // access registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      we_q <= 1'b0;
      row  <= '0;
      col  <= '0;
      d_q  <= '0;
    end else if (ce) begin
      we_q <= we;
      row  <= addr[5:2];
      col  <= 4'b0001 << addr[1:0];
      d_q  <= d;
    end
  end

endmodule
