// ----------------------------------------------------------------------------
// boslf_trim_reg.sv  trim code register with write lock
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module boslf_trim_reg (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       write,
  input  logic [3:0] write_data,
  input  logic       lock,
  output logic [3:0] t,
  output logic       locked
);

  localparam logic [3:0] RESET_CODE = 4'b1000;

  // A write and a lock in the same cycle load the code and then lock it
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      t      <= RESET_CODE;
      locked <= 1'b0;
    end else if (!locked) begin
      if (write)
        t <= write_data;
      if (lock)
        locked <= 1'b1;
    end
  end

endmodule
