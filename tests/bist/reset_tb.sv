// Self-test controller reset testbench
`timescale 1ns / 1ps

module reset_tb #(
    parameter int PERIOD = 0
);

    localparam int SAMPLED_CYCLES = 60;
    localparam int START_CYCLE = 3;
    localparam int PHASES = 4;
    localparam int LENGTHS = 5;
    localparam int SCENARIOS = PHASES * LENGTHS + 1;
    localparam int OUTPUT_BITS = 50;

    // Clock low for the first half of every cycle, falling edges at 1, 2, ... periods
    logic clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    int unknown_total = 0;
    int finished = 0;

    initial begin
        if (PERIOD <= 0 || PERIOD % 4 != 0) $fatal(1, "reset: the period %0d ns is no multiple of 4 ns", PERIOD);
        $display("reset: %0d scenarios, %0d cycles sampled after each release", SCENARIOS, SAMPLED_CYCLES);
        wait (finished == SCENARIOS);
        $display("reset: %0d unknown output bits in all", unknown_total);
        $finish;
    end

    for (genvar index = 0; index < SCENARIOS; index++) begin : scenario
        // Release at a falling edge, mid-low, a rising edge or mid-high, after 0 to 10 cycles
        localparam int PHASE_NS = (index % PHASES) * (PERIOD / 4);
        localparam int LENGTH_INDEX = index / PHASES;
        localparam int RELEASE_CYCLES = LENGTH_INDEX == 1 ? 0 : LENGTH_INDEX == 2 ? 1 : LENGTH_INDEX == 3 ? 3 : 10;
        localparam bit SHORT = LENGTH_INDEX == 0;
        localparam bit MID_TEST = index == SCENARIOS - 1;

        logic        rst_n = 1'b1;
        logic        start_pulse = 1'b0;
        logic [15:0] pause_cycles = 16'd2;
        logic [15:0] Q = 16'h0000;
        logic        CEN, WEN, clock_hold, busy, done, fail;
        logic [3:0]  A, fail_address, fail_bit;
        logic [15:0] D, BWEN;

        tetgate_bist dut (
            .clk          (clk),
            .rst_n        (rst_n),
            .start_pulse  (start_pulse),
            .pause_cycles (pause_cycles),
            .Q            (Q),
            .CEN          (CEN),
            .WEN          (WEN),
            .A            (A),
            .D            (D),
            .BWEN         (BWEN),
            .clock_hold   (clock_hold),
            .busy         (busy),
            .done         (done),
            .fail         (fail),
            .fail_address (fail_address),
            .fail_bit     (fail_bit)
        );

        wire [OUTPUT_BITS-1:0] observed = {CEN, WEN, A, D, BWEN, clock_hold, busy, done, fail, fail_address, fail_bit};
        logic [OUTPUT_BITS-1:0] unknown = '0;

        task automatic sample();
            for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
                if (observed[bit_index] !== 1'b0 && observed[bit_index] !== 1'b1)
                    unknown[bit_index] = 1'b1;
        endtask

        task automatic run_cycles(input int count);
            for (int cycle = 0; cycle < count; cycle++) begin
                if (cycle == START_CYCLE) start_pulse = 1'b1;
                if (cycle == START_CYCLE + 2) start_pulse = 1'b0;
                @(negedge clk);
                #1 sample();
                @(posedge clk);
                #1 sample();
            end
        endtask

        initial begin : stimulus
            int count;
            real release_ns;

            // Assert reset before any clock edge and look at once
            #1 rst_n = 1'b0;
            #0.1 sample();

            if (MID_TEST) begin
                // Reset again in the middle of a test, during the access phase
                #(50 - 1.1) rst_n = 1'b1;
                run_cycles(30);
                @(posedge clk);
                #10 rst_n = 1'b0;
                #0.1 sample();
                #(PERIOD - 0.1) rst_n = 1'b1;
                release_ns = $realtime;
            end else if (SHORT) begin
                // Release within the first cycle, 2 ns off each quarter
                release_ns = PHASE_NS + 2;
                #(release_ns - 1.1) rst_n = 1'b1;
            end else begin
                release_ns = PERIOD * (RELEASE_CYCLES + 1) + PHASE_NS;
                #(release_ns - 1.1) rst_n = 1'b1;
            end
            run_cycles(SAMPLED_CYCLES);

            count = 0;
            for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
                if (unknown[bit_index]) count++;
            $display("reset: scenario %0d released at %0.1f ns%0s: %0d unknown output bits",
                     index, release_ns, MID_TEST ? " after a reset during a test" : "", count);
            unknown_total = unknown_total + count;
            finished = finished + 1;
        end
    end

endmodule
