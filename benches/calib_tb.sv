`timescale 1ns / 1ps

module calib_tb;

    localparam real HALF  = 62.5;
    localparam real FS    = 8.0e6;
    localparam real PI    = 3.141592653589793;
    localparam real PHASE = 0.3;
    localparam int  BUILD   = 1024;
    localparam int  SETTLE  = 256;
    localparam int  WINDOW  = 2048;
    localparam int  WINDOWS = 9;
    localparam int  LAWS    = 2;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       bit_in = 1'b0;
    logic       ovr = 1'b0;
    logic [6:0] code_ovr = '0;
    logic       rng_ovr = 1'b0;
    logic       osc_ovr = 1'b0;
    logic [6:0] code;
    logic       rng;
    logic       osc_en;
    logic       done;
    logic       cal_err;
    logic [11:0] count;

    calib dut (
        .clk(clk), .rst_n(rst_n), .start(start), .bit_in(bit_in),
        .ovr(ovr), .code_ovr(code_ovr), .rng_ovr(rng_ovr), .osc_ovr(osc_ovr),
        .code(code), .rng(rng), .osc_en(osc_en), .done(done), .cal_err(cal_err), .count(count)
    );

    // oscillator frequency (Hz, IEEE double) by law, range and code
    logic [63:0] laws [0:LAWS * 256 - 1];
    int  law = 0;

    // rising edges from the first build clock of the latest reset or start
    int  edge_index = 0;
    bit  timed = 1'b0;

    real frequency = 0.0;
    real base = 0.0;
    int  steps = 0;

    function automatic bit window_start(int index);
        int offset;
        offset = index - (BUILD + SETTLE - 2);
        return timed && offset >= 0 && offset % (SETTLE + WINDOW) == 0
               && offset / (SETTLE + WINDOW) < WINDOWS;
    endfunction

    // The phase restarts at 0.3 rad on the first sample of each counting window of the known
    // schedule, as model.search.count starts every window; a real oscillator runs on, but this
    // bench-only restart makes each window's count equal the model's.
    task automatic oscillate();
        real now;
        now = $bitstoreal(laws[law * 256 + rng * 128 + code]);
        if (window_start(edge_index)) begin
            frequency = now;
            base = PHASE;
            steps = 0;
        end else if (now != frequency) begin
            base = 2.0 * PI * frequency * steps / FS + base;
            frequency = now;
            steps = 1;
        end else begin
            steps = steps + 1;
        end
        bit_in = $sin(2.0 * PI * frequency * steps / FS + base) >= 0.0;
    endtask

    // one clock from a falling edge; dout moves just after the falling edge
    task automatic tick();
        #1 oscillate();
        #(HALF - 1) clk = 1'b1;
        #HALF clk = 1'b0;
        edge_index = edge_index + 1;
    endtask

    task automatic ticks(int clocks);
        repeat (clocks) tick();
    endtask

    string laws_file, script_file;
    int    script, fields, a, b, c, waited;
    logic [8 * 8 - 1:0] op;

    initial begin
        if (!$value$plusargs("laws=%s", laws_file) || !$value$plusargs("script=%s", script_file)) begin
            $display("error no +laws or +script");
            $finish;
        end
        $readmemh(laws_file, laws);
        script = $fopen(script_file, "r");
        if (script == 0) begin
            $display("error cannot open %s", script_file);
            $finish;
        end

        while (!$feof(script)) begin
            fields = $fscanf(script, "%s %d %d %d\n", op, a, b, c);
            if (fields != 4) begin
                if (!$feof(script)) $display("error script line of %0d fields", fields);
                break;
            end
            case (op)
                "reset": begin
                    rst_n = 1'b0;
                    ticks(a);
                    rst_n = 1'b1;
                    edge_index = 0;
                    timed = 1'b1;
                end
                "start": begin
                    // the coming edge restarts calib; the build starts one edge later
                    start = 1'b1;
                    edge_index = -1;
                    timed = 1'b1;
                    ticks(a);
                    start = 1'b0;
                end
                "law": law = a;
                "run": ticks(a);
                "wait": begin
                    waited = 0;
                    while (done !== 1'b1 && waited < a) begin
                        tick();
                        waited = waited + 1;
                    end
                    if (done === 1'b1) $display("done %0d", edge_index);
                    else $display("timeout %0d", a);
                end
                "ovr": begin
                    ovr = 1'b1;
                    code_ovr = 7'(a);
                    rng_ovr = b[0];
                    osc_ovr = c[0];
                end
                "free": ovr = 1'b0;
                // read 1 ns into the low phase, after an override set on this edge has settled
                "show": #1 $display("show %0d %0d %0d %0d %0d %0d", rng, code, osc_en, done, cal_err, count);
                default: $display("error unknown step %0s", op);
            endcase
        end
        $fclose(script);
        $display("end");
    end

endmodule
