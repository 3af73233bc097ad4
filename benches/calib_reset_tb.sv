`timescale 1ns / 1ps

module calib_reset_tb;

    localparam real HALF_PERIOD = 62.5;
    localparam int  OUTPUTS     = 23;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        start;
    logic        bit_in;
    logic        ovr;
    logic [6:0]  code_ovr;
    logic        rng_ovr;
    logic        osc_ovr;
    logic [6:0]  code;
    logic        rng;
    logic        osc_en;
    logic        done;
    logic        cal_err;
    logic [11:0] count;

    logic [OUTPUTS-1:0] unknown = '0;
    int                 checks  = 0;

    calib dut (.*);

    always #HALF_PERIOD clk = ~clk;

    task automatic drive(input logic level);
        start    = level;
        bit_in   = level;
        ovr      = level;
        code_ovr = {7{level}};
        rng_ovr  = level;
        osc_ovr  = level;
    endtask

    // a bit counts once, however often it is seen unknown
    task automatic check();
        logic [OUTPUTS-1:0] outputs;
        outputs = {code, rng, osc_en, done, cal_err, count};
        for (int i = 0; i < OUTPUTS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
        checks++;
    endtask

    // sample at the falling edge, half a period from every change of the registers
    task automatic run(input int clocks, input logic toggle);
        repeat (clocks) begin
            @(negedge clk);
            check();
            if (toggle)
                bit_in = ~bit_in;
        end
    endtask

    initial begin
        // reset held, inputs low then high
        drive(1'b0);
        run(4, 1'b0);
        drive(1'b1);
        run(4, 1'b0);

        // release between edges with the inputs low, then the oscillator's bit toggling
        drive(1'b0);
        #20 rst_n = 1'b1;
        run(16, 1'b1);

        // reset again with the inputs high, released with the override on, then off
        @(negedge clk);
        rst_n = 1'b0;
        drive(1'b1);
        run(4, 1'b0);
        #20 rst_n = 1'b1;
        run(8, 1'b1);
        ovr   = 1'b0;
        start = 1'b0;
        run(8, 1'b1);

        $display("checks = %0d", checks);
        $display("unknown_bits = %b", unknown);
        $display("unknown = %0d", $countones(unknown));
        $finish;
    end

endmodule
