// calibration of the resonator: oscillator-mode count and successive-approximation search
module calib #(
    // the count target is 1024.5 (model/search.py TARGET), held here as twice its value
    parameter int TARGET2   = 2049,
    parameter int THRESHOLD = 96,
    parameter int TOP       = 126,
    parameter int BUILD     = 1024,
    parameter int SETTLE    = 256,
    parameter int WINDOW    = 2048,
    parameter int DEAD      = 512,
    // one code step at the low-C end of range 0 is 7.29 counts, the coarsest end; a count lies a
    // half count from the target, so a distance over 7 is one over 7.29 (model/search.py END_STEP)
    parameter int END_STEP  = 7
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       bit_in,
    input  logic       ovr,
    input  logic [6:0] code_ovr,
    input  logic       rng_ovr,
    input  logic       osc_ovr,
    output logic [6:0] code,
    output logic       rng,
    output logic       osc_en,
    output logic       done,
    output logic       cal_err,
    output logic [11:0] count
);

    typedef enum logic [1:0] {S_BUILD, S_SETTLE, S_COUNT, S_DONE} state_t;

    // window 0 picks the range, 1 to 7 decide bits 6 to 0, 8 counts the neighbour
    localparam int RANGE_WINDOW = 0;
    localparam int LAST_BIT     = 7;
    localparam int NEIGHBOUR    = 8;

    state_t      state;
    logic [11:0] timer;
    logic [3:0]  window;
    logic [6:0]  found;
    logic [6:0]  trial;
    logic        range_sel;
    logic [11:0] tally;
    logic [11:0] last_count;
    logic        error;
    logic        start_q;
    logic        sample_q, sample_qq;

    // distance of a count from the target, doubled
    function automatic logic [12:0] distance(input logic [11:0] value);
        logic signed [13:0] twice;
        twice = $signed({1'b0, value, 1'b0}) - TARGET2;
        return twice < 0 ? 13'(-twice) : 13'(twice);
    endfunction

    function automatic logic [6:0] clip(input logic [6:0] value);
        return value > 7'(TOP) ? 7'(TOP) : value;
    endfunction

    logic        restart;
    logic        above;
    logic        dead;
    logic [11:0] measured;
    logic [6:0]  last_trial;

    // start comes from a register on clk, so it is taken without a synchroniser
    assign restart  = start & ~start_q;
    assign measured = tally + 12'(sample_q ^ sample_qq);
    assign above    = {measured, 1'b0} > 13'(TARGET2);
    assign dead     = measured < 12'(DEAD);

    // the bit-0 trial, whose neighbour the last window counts
    assign last_trial = found | 7'd1;

    // oscillator's bit, sampled on the rising edge (dout moves on the falling one)
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample_q  <= 1'b0;
            sample_qq <= 1'b0;
            start_q   <= 1'b0;
        end else begin
            sample_q  <= bit_in;
            sample_qq <= sample_q;
            start_q   <= start;
        end
    end

    // sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= S_BUILD;
            timer      <= '0;
            window     <= '0;
            found      <= '0;
            trial      <= 7'b1000000;
            range_sel  <= 1'b0;
            tally      <= '0;
            last_count <= '0;
            error      <= 1'b0;
        end else if (restart) begin
            state      <= S_BUILD;
            timer      <= '0;
            window     <= '0;
            found      <= '0;
            trial      <= 7'b1000000;
            range_sel  <= 1'b0;
            tally      <= '0;
            error      <= 1'b0;
        end else begin
            case (state)
                S_BUILD: begin
                    timer <= timer + 12'd1;
                    if (timer == 12'(BUILD - 1)) begin
                        state  <= S_SETTLE;
                        timer  <= '0;
                        window <= 4'(RANGE_WINDOW);
                        trial  <= 7'(THRESHOLD);
                    end
                end

                S_SETTLE: begin
                    timer <= timer + 12'd1;
                    if (timer == 12'(SETTLE - 1)) begin
                        state <= S_COUNT;
                        timer <= '0;
                        tally <= '0;
                    end
                end

                S_COUNT: begin
                    timer <= timer + 12'd1;
                    tally <= measured;
                    if (timer == 12'(WINDOW - 1)) begin
                        timer      <= '0;
                        tally      <= '0;
                        last_count <= measured;
                        if (dead) error <= 1'b1;

                        if (window == 4'(RANGE_WINDOW)) begin
                            range_sel <= above;
                            window    <= 4'd1;
                            trial     <= 7'b1000000;
                            state     <= S_SETTLE;
                        end else if (window < 4'(LAST_BIT)) begin
                            // a count above the target keeps the bit: more capacitance
                            found  <= above ? trial : found;
                            trial  <= (above ? trial : found) | (7'b0100000 >> (window - 4'd1));
                            window <= window + 4'd1;
                            state  <= S_SETTLE;
                        end else if (window == 4'(LAST_BIT)) begin
                            found <= above ? trial : found;
                            if (above ? !(trial >= 7'(TOP)) : 1'b1) begin
                                window <= 4'(NEIGHBOUR);
                                trial  <= above ? trial + 7'd1 : trial - 7'd1;
                                state  <= S_SETTLE;
                            end else begin
                                // no code beyond the top: the last trial stands
                                trial <= clip(trial);
                                state <= S_DONE;
                                if (distance(measured) > 13'(2 * END_STEP)) error <= 1'b1;
                            end
                        end else begin
                            // nearer count wins, the last trial on a tie
                            if (distance(measured) < distance(last_count)) begin
                                trial <= clip(trial);
                                if ((trial == 7'd0 || trial >= 7'(TOP)) && distance(measured) > 13'(2 * END_STEP))
                                    error <= 1'b1;
                            end else begin
                                trial <= clip(last_trial);
                                if ((last_trial == 7'd0 || last_trial >= 7'(TOP))
                                    && distance(last_count) > 13'(2 * END_STEP))
                                    error <= 1'b1;
                            end
                            state <= S_DONE;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

    // outputs, with the pin override
    always_comb begin
        if (ovr) begin
            code   = code_ovr;
            rng    = rng_ovr;
            osc_en = osc_ovr;
        end else begin
            code   = clip(trial);
            rng    = (state == S_SETTLE || state == S_COUNT) && window == 4'(RANGE_WINDOW) ? 1'b0 : range_sel;
            osc_en = state != S_DONE;
        end
    end

    assign done    = state == S_DONE;
    assign cal_err = error;
    assign count   = last_count;

endmodule
