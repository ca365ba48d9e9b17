// =============================================================================
// block/acc16/rtl/acc16.sv  16-bit accumulator with carry out
// =============================================================================

module acc16 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] din,
  output logic [15:0] acc,
  output logic        cout
);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) {cout, acc} <= '0;
    else        {cout, acc} <= acc + din;
  end

endmodule
