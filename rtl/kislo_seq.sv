`timescale 1ns / 10ps

module kislo_seq #(
    parameter int TIA_COUNT = 8,
    parameter int LO_COUNT = 52
) (
    input  logic refclk,
    input  logic en,
    output logic bias_en,
    output logic tia_en,
    output logic lo_en,
    output logic ready
);

  logic [1:0] sync;
  logic [5:0] count;
  logic count_clk;

  // enable synchroniser
  always_ff @(posedge refclk or negedge en)
    if (!en) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};

  assign bias_en = sync[1];

  // the counter sees refclk only between wake-up and LO release, so in
  // power-down the two synchroniser flops are the only clocked load
  sg13g2_lgcp_1 count_gate (
      .GCLK(count_clk),
      .CLK (refclk),
      .GATE(bias_en & ~lo_en)
  );

  always_ff @(posedge count_clk or negedge en)
    if (!en) begin
      count  <= '0;
      tia_en <= 1'b0;
      lo_en  <= 1'b0;
    end else begin
      count <= count + 1'b1;
      if (count == 6'(TIA_COUNT - 1)) tia_en <= 1'b1;
      if (count == 6'(LO_COUNT - 1)) lo_en <= 1'b1;
    end

  assign ready = lo_en;

endmodule
