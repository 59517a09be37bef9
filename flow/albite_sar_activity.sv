`timescale 1ns / 1ps

module albite_sar_activity;

    localparam real PERIOD = 31.25;
    localparam int FRAMES = 16;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic decision = 1'b0;
    logic sample;
    logic enable;
    logic [16:0] level_p;
    logic [16:0] level_n;
    logic [9:0] data;
    logic valid;

    albite_sar dut (
        .clk(clk),
        .rst_n(rst_n),
        .decision(decision),
        .sample(sample),
        .enable(enable),
        .level_p(level_p),
        .level_n(level_n),
        .data(data),
        .valid(valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    // a sine over nearly the full scale, 7 cycles in 61 frames
    function automatic logic [9:0] code_of(int frame);
        return 10'($rtoi(511.5 + 500.0 * $sin(2.0 * 3.141592653589793 * 7.0 * frame / 61.0)));
    endfunction

    int comparison = 0;
    int frame = 0;
    int conversions = 0;
    int errors = 0;
    logic [9:0] code;
    logic [9:0] expected;

    // The comparator decides while the clock is high and its latch settles
    // 2 ns after the rising edge, as an ideal converter of the code would.
    always @(posedge clk) begin
        if (enable) begin
            if (comparison == 0) begin
                code = code_of(frame);
                frame++;
            end
            decision <= #2 code[9 - comparison];
            comparison++;
        end else begin
            comparison = 0;
        end
        if (valid) begin
            if (data !== code)
                errors++;
            conversions++;
        end
    end

    string vcd;

    initial begin
        if (!$value$plusargs("vcd=%s", vcd))
            $fatal(1, "no +vcd= file given");
        repeat (3) @(posedge clk);
        #2 rst_n = 1'b1;

        // record whole frames, from the first comparison on
        @(posedge enable);
        @(posedge clk);
        conversions = 0;
        $dumpfile(vcd);
        $dumpvars(0, dut);
        repeat (FRAMES * 16) @(posedge clk);
        $dumpflush;
        $display("conversions = %0d", conversions);
        $display("conversion_errors = %0d", errors);
        $finish;
    end

endmodule
