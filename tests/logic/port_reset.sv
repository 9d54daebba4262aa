// Reset test of rtl/twinport_port.sv in Icarus: no output bit may be x or z once rst_n is low.
//
// Every input but clk starts unknown. rst_n falls while the other inputs are
// still x, the clock runs in reset with them x and then known, and the test
// goes on through accesses, clr_n pulses and a second reset taken in the high
// phase with the data pins x again. All 14 output bits (go, we_q, row, col,
// d_q) are checked in each half cycle. Each unknown bit found is printed, and
// the last line gives the number of output bits that were ever unknown.

`timescale 1ns / 1ps

module port_reset;

  logic       clk = 1'b0;
  logic       rst_n, clr_n, ce, we;
  logic [5:0] addr;
  logic [3:0] d;
  wire        go, we_q;
  wire  [3:0] row, col, d_q;

  twinport_port dut (
    .clk(clk), .rst_n(rst_n), .clr_n(clr_n), .ce(ce), .we(we), .addr(addr), .d(d),
    .go(go), .we_q(we_q), .row(row), .col(col), .d_q(d_q)
  );

  localparam int OUTPUT_BITS = 14;
  wire [OUTPUT_BITS-1:0] outputs = {go, we_q, row, col, d_q};

  logic [OUTPUT_BITS-1:0] ever_unknown = '0;
  int checks = 0;
  int sightings = 0;

  function automatic string bit_name(int index);
    // index into {go, we_q, row, col, d_q}
    if (index == 13) return "go";
    if (index == 12) return "we_q";
    if (index >= 8) return $sformatf("row[%0d]", index - 8);
    if (index >= 4) return $sformatf("col[%0d]", index - 4);
    return $sformatf("d_q[%0d]", index);
  endfunction

  task automatic check(input string when);
    checks++;
    for (int index = 0; index < OUTPUT_BITS; index++) begin
      if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
        sightings++;
        ever_unknown[index] = 1'b1;
        $display("UNKNOWN at %0t ps, %s: %s is %b", $time, when, bit_name(index), outputs[index]);
      end
    end
  endtask

  // half a clock period, then the rising edge and the other half, checking after each
  task automatic clock(input string when);
    #5 clk = 1'b1;
    #1 check({when, ", after the rising edge"});
    #4 clk = 1'b0;
    #1 check({when, ", after the falling edge"});
  endtask

  task automatic access(input logic ce_in, input logic we_in, input logic [5:0] addr_in, input logic [3:0] d_in,
                        input string when);
    ce = ce_in;
    we = we_in;
    addr = addr_in;
    d = d_in;
    #1 check({when, ", inputs set"});
    clock(when);
  endtask

  initial begin
    #10 rst_n = 1'b0;
    #1 check("reset asserted, other inputs unknown");
    clock("in reset, inputs unknown");
    clock("in reset, inputs unknown");
    clr_n = 1'b1;
    #1 check("in reset, clr_n high");
    access(1'b1, 1'b1, 6'h3F, 4'hF, "in reset, ce high");
    access(1'b0, 1'b0, 6'h00, 4'h0, "in reset, ce low");
    rst_n = 1'b1;
    #1 check("reset released");
    access(1'b0, 1'b0, 6'h00, 4'h0, "after reset, ce low");
    access(1'b0, 1'b1, 6'h2A, 4'h5, "after reset, ce low");
    access(1'b1, 1'b1, 6'h2A, 4'h5, "access");
    clr_n = 1'b0;
    #1 check("clr_n low");
    clr_n = 1'b1;
    #1 check("clr_n high");
    access(1'b1, 1'b0, 6'h15, 4'hA, "access");
    access(1'b0, 1'b0, 6'h15, 4'hA, "ce low");
    // a second reset, in the high phase, with every input but clk unknown again
    #5 clk = 1'b1;
    #1 check("before the second reset");
    ce = 1'bx;
    we = 1'bx;
    addr = 'x;
    d = 'x;
    clr_n = 1'bx;
    rst_n = 1'b0;
    #1 check("second reset asserted, other inputs unknown");
    #3 clk = 1'b0;
    #1 check("in the second reset, after the falling edge");
    clock("in the second reset, inputs unknown");
    $display("logic reset: %0d checks of %0d output bits, %0d unknown sightings, %0d output bits unknown",
             checks, OUTPUT_BITS, sightings, $countones(ever_unknown));
    $finish;
  end

endmodule
