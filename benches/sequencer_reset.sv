`timescale 1ns / 1ps

module sequencer_reset;

    logic clk;
    logic rst_n;
    logic wake;
    logic enable;
    logic precharge;
    logic reset;
    logic hold;
    logic ready;

    int unknown_outputs = 0;
    int checks = 0;

    wake_sequencer dut (.*);

    task automatic check(input string where);
        logic [4:0] outputs;
        int unknown;
        outputs = {enable, precharge, reset, hold, ready};
        unknown = 0;
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
                unknown++;
        unknown_outputs += unknown;
        checks++;
        if (unknown != 0)
            $display("unknown at %0t ns, %s: enable %b precharge %b reset %b hold %b ready %b",
                     $time, where, enable, precharge, reset, hold, ready);
    endtask

    // RST_N is driven from time 0, because it comes from the chip's power-on reset, which is defined
    // as soon as DVDD is. An unknown RST_N would leave the registers unknown by design.
    initial begin
        rst_n = 1'b0;
        wake = 1'bx;
        clk = 1'bx;
        #5 check("reset asserted, no clock edge");

        // a clock that is not running yet: unknown levels and stray edges under reset
        repeat (3) begin
            #5 clk = 1'b1;
            #5 check("reset asserted, clock high");
            #5 clk = 1'bx;
            #5 check("reset asserted, clock unknown");
            #5 clk = 1'b0;
            #5 check("reset asserted, clock low");
            #5 clk = 1'bx;
            #5 check("reset asserted, clock unknown");
        end

        // the clock runs, WAKE is still unknown
        clk = 1'b0;
        repeat (4) begin
            #12.5 clk = 1'b1;
            #1 check("reset asserted, clock running");
            #11.5 clk = 1'b0;
        end

        // release between clock edges with every input driven, then a whole wake and a sleep
        wake = 1'b0;
        #5 rst_n = 1'b1;
        #1 check("reset released");
        #6.5;
        fork
            forever #12.5 clk = ~clk;
        join_none
        repeat (4) @(posedge clk) #1 check("asleep after reset");
        wake = 1'b1;
        repeat (44) @(posedge clk) #1 check("waking after reset");
        wake = 1'b0;
        repeat (4) @(posedge clk) #1 check("asleep again");

        $display("%0d check points of 5 outputs", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
