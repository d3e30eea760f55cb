`timescale 1ns / 1ps

module wake_sequencer #(
    parameter int PRECHARGE_CLOCKS = 16,
    parameter int RESET_CLOCKS = 20,
    parameter int HOLD_CLOCKS = 28,
    parameter int READY_CLOCKS = 40
) (
    input  logic clk,
    input  logic rst_n,
    input  logic wake,
    output logic enable,
    output logic precharge,
    output logic reset,
    output logic hold,
    output logic ready
);

    localparam int WIDTH = $clog2(READY_CLOCKS + 1);

    logic [WIDTH-1:0] count;

    // count saturates at READY_CLOCKS, so a long wake holds ready
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            enable <= 1'b0;
            precharge <= 1'b1;
            reset <= 1'b1;
            hold <= 1'b1;
            ready <= 1'b0;
        end else if (!wake) begin
            count <= '0;
            enable <= 1'b0;
            precharge <= 1'b1;
            reset <= 1'b1;
            hold <= 1'b1;
            ready <= 1'b0;
        end else begin
            if (count != WIDTH'(READY_CLOCKS))
                count <= count + 1'b1;
            enable <= 1'b1;
            precharge <= count < WIDTH'(PRECHARGE_CLOCKS - 1);
            reset <= count < WIDTH'(RESET_CLOCKS - 1);
            hold <= count < WIDTH'(HOLD_CLOCKS - 1);
            ready <= count >= WIDTH'(READY_CLOCKS - 1);
        end
    end

endmodule
