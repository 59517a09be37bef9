module albite_sar (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        decision,
    output logic        sample,
    output logic        enable,
    output logic [16:0] level_p,
    output logic [16:0] level_n,
    output logic [9:0]  data,
    output logic        valid
);

    localparam logic [16:0] SAMPLING_LEVELS = 17'h15555;
    localparam logic [3:0] LSB_COMPARISON = 4'd8;
    localparam logic [3:0] LAST_COMPARISON = 4'd9;
    localparam logic [3:0] LAST_TRACKING = 4'd15;

    // Reset parks the frame two steps before the end of a conversion with
    // enable low, so the bootstrap capacitors charge for two cycles before
    // the first tracking phase and no decision is taken from that frame.
    localparam logic [3:0] WARM_UP = 4'd7;

    logic [3:0] step;
    logic [9:0] result;

    // an upper half on the P side is still at vrefp only after a 0
    assign result = {~level_p[16], ~level_p[14], ~level_p[12], ~level_p[10], ~level_p[8],
                     ~level_p[6], ~level_p[4], ~level_p[2], ~level_p[0], decision};

    // Reset is synchronous to the falling edge, so enable still changes only
    // while the clock is low and a reset cannot cut the comparator clock short.
    always_ff @(negedge clk) begin
        if (!rst_n) begin
            step <= WARM_UP;
            sample <= 1'b0;
            enable <= 1'b0;
            level_p <= SAMPLING_LEVELS;
            level_n <= SAMPLING_LEVELS;
            data <= '0;
            valid <= 1'b0;
        end else begin
            step <= step + 4'd1;
            valid <= 1'b0;

            // split-half weights
            for (int k = 1; k <= 8; k++) begin
                if (enable && step == LSB_COMPARISON - 4'(k)) begin
                    if (decision) begin
                        level_p[2 * k] <= 1'b0;
                        level_n[2 * k - 1] <= 1'b1;
                    end else begin
                        level_p[2 * k - 1] <= 1'b1;
                        level_n[2 * k] <= 1'b0;
                    end
                end
            end

            // lsb unit on the higher side
            if (enable && step == LSB_COMPARISON) begin
                if (decision)
                    level_p[0] <= 1'b0;
                else
                    level_n[0] <= 1'b0;
            end

            // end of conversion, start tracking
            if (step == LAST_COMPARISON) begin
                if (enable) begin
                    data <= result;
                    valid <= 1'b1;
                end
                enable <= 1'b0;
                sample <= 1'b1;
                level_p <= SAMPLING_LEVELS;
                level_n <= SAMPLING_LEVELS;
            end

            // hold the sample, first comparison half a cycle later
            if (step == LAST_TRACKING) begin
                sample <= 1'b0;
                enable <= 1'b1;
            end
        end
    end

endmodule
