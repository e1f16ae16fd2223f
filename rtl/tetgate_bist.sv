// tetgate March C- self-test controller

module tetgate_bist (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start_pulse,
    input  logic [15:0] pause_cycles,
    input  logic [15:0] Q,
    output logic        CEN,
    output logic        WEN,
    output logic [3:0]  A,
    output logic [15:0] D,
    output logic [15:0] BWEN,
    output logic        clock_hold,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic [3:0]  fail_address,
    output logic [3:0]  fail_bit
);

    // Phases
    localparam logic [2:0] IDLE  = 3'd0;
    localparam logic [2:0] WAKE  = 3'd1;
    localparam logic [2:0] RUN   = 3'd2;
    localparam logic [2:0] PAUSE = 3'd3;
    localparam logic [2:0] DRAIN = 3'd4;

    // Elements of one background, in order
    localparam logic [2:0] INIT       = 3'd0;  // up(w0)
    localparam logic [2:0] MASKED     = 3'd1;  // up(wm, rm, w0)
    localparam logic [2:0] UP_R0_W1   = 3'd2;
    localparam logic [2:0] UP_R1_W0   = 3'd3;
    localparam logic [2:0] DOWN_R0_W1 = 3'd4;
    localparam logic [2:0] DOWN_R1_W0 = 3'd5;
    localparam logic [2:0] FINAL_R0   = 3'd6;  // any(r0), after the standby pause

    localparam logic [2:0] LAST_BACKGROUND = 3'd4;

    logic [2:0]  phase;
    logic [2:0]  background;
    logic [2:0]  element;
    logic [1:0]  step;
    logic [3:0]  address;
    logic [15:0] pause_count;
    logic        start_previous;
    logic        standby_state;
    logic        hold_state;
    logic        drain_last;

    logic [15:0] expect_issued;
    logic [3:0]  address_issued;
    logic        check_issued;
    logic [15:0] q_sample;
    logic [15:0] expect_sample;
    logic [3:0]  address_sample;
    logic        check_sample;

    // Data backgrounds. The checkerboard starts with 0xAAAA so that, with the two stripes,
    // every bit holds a 1 across one of the standby pauses.
    function automatic logic [15:0] background_word(input logic [2:0] index, input logic odd_word);
        case (index)
            3'd1:    background_word = odd_word ? 16'h5555 : 16'hAAAA;  // checkerboard
            3'd2:    background_word = odd_word ? 16'hFFFF : 16'h0000;  // row stripes
            3'd3:    background_word = 16'h5555;                        // column stripes
            3'd4:    background_word = 16'h3333;                        // column pairs
            default: background_word = 16'h0000;                        // solid
        endcase
    endfunction

    function automatic logic [3:0] lowest_bit(input logic [15:0] bits);
        lowest_bit = 4'd0;
        for (int i = 15; i >= 0; i--)
            if (bits[i]) lowest_bit = i[3:0];
    endfunction

    // Decode the current operation
    logic        access_write;
    logic        access_read;
    logic        invert;
    logic        use_mask;
    logic        last_step;
    logic        count_down;
    logic [15:0] background_data;
    logic [15:0] keep_mask;
    logic [15:0] read_expect;

    always_comb begin
        access_write = 1'b0;
        access_read  = 1'b0;
        invert       = 1'b0;
        use_mask     = 1'b0;
        last_step    = 1'b1;
        case (element)
            INIT: access_write = 1'b1;
            MASKED: begin
                last_step = step == 2'd2;
                case (step)
                    2'd0: begin
                        access_write = 1'b1;
                        invert       = 1'b1;
                        use_mask     = 1'b1;
                    end
                    2'd1: begin
                        access_read = 1'b1;
                        use_mask    = 1'b1;
                    end
                    default: access_write = 1'b1;
                endcase
            end
            UP_R0_W1, DOWN_R0_W1: begin
                last_step    = step == 2'd1;
                access_read  = step == 2'd0;
                access_write = step == 2'd1;
                invert       = step == 2'd1;
            end
            UP_R1_W0, DOWN_R1_W0: begin
                last_step    = step == 2'd1;
                access_read  = step == 2'd0;
                access_write = step == 2'd1;
                invert       = step == 2'd0;
            end
            default: access_read = 1'b1;
        endcase
        count_down = element == DOWN_R0_W1 || element == DOWN_R1_W0;
    end

    // Alternate the kept byte by word and by background. A stuck BWEN bit then shows within
    // one background, and every bit of every word is kept once in the first two.
    assign keep_mask       = (background[0] ^ address[0]) ? 16'hFF00 : 16'h00FF;
    assign background_data = background_word(background, address[0]);
    assign read_expect     = use_mask ? background_data ^ ~keep_mask
                                      : background_data ^ {16{invert}};

    assign busy = phase != IDLE;

    // Capture Q on the rising edge after the read. The macro holds the word until the next
    // read's latches close, at least CLK-to-Q after this edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) q_sample <= 16'd0;
        else        q_sample <= Q;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase          <= IDLE;
            background     <= 3'd0;
            element        <= INIT;
            step           <= 2'd0;
            address        <= 4'd0;
            pause_count    <= 16'd0;
            start_previous <= 1'b0;
            standby_state   <= 1'b1;
            hold_state     <= 1'b1;
            drain_last     <= 1'b0;
            CEN            <= 1'b1;
            clock_hold     <= 1'b1;
            WEN            <= 1'b1;
            A              <= 4'd0;
            D              <= 16'd0;
            BWEN           <= 16'hFFFF;
            expect_issued  <= 16'd0;
            address_issued <= 4'd0;
            check_issued   <= 1'b0;
            expect_sample  <= 16'd0;
            address_sample <= 4'd0;
            check_sample   <= 1'b0;
            done           <= 1'b0;
            fail           <= 1'b0;
            fail_address   <= 4'd0;
            fail_bit       <= 4'd0;
        end else begin
            start_previous <= start_pulse;

            // Drive the macro from flops, a cycle behind the sequence. A glitch on CEN or
            // clock_hold would wake the macro or clock it in standby, and the shortest paths
            // to the other inputs must still meet the macro's hold time at fast.
            CEN        <= standby_state;
            clock_hold <= hold_state;
            A          <= address;
            D          <= background_data ^ {16{invert}};
            WEN        <= !(phase == RUN && access_write);
            BWEN       <= (phase == RUN && access_write) ? (use_mask ? keep_mask : 16'h0000) : 16'hFFFF;
            expect_issued  <= read_expect;
            address_issued <= address;
            check_issued   <= phase == RUN && access_read;

            // Hold the expected word while the rising edge captures Q
            expect_sample  <= expect_issued;
            address_sample <= address_issued;
            check_sample   <= check_issued;

            // Compare the word captured on the rising edge
            if (check_sample && q_sample != expect_sample && !fail) begin
                fail         <= 1'b1;
                fail_address <= address_sample;
                fail_bit     <= lowest_bit(q_sample ^ expect_sample);
            end

            // Step through the test
            case (phase)
                IDLE: begin
                    if (start_pulse && !start_previous) begin
                        phase        <= WAKE;
                        standby_state <= 1'b0;
                        background   <= 3'd0;
                        element      <= INIT;
                        step         <= 2'd0;
                        address      <= 4'd0;
                        done         <= 1'b0;
                        fail         <= 1'b0;
                        fail_address <= 4'd0;
                        fail_bit     <= 4'd0;
                    end
                end

                WAKE: begin
                    phase      <= RUN;
                    hold_state <= 1'b0;
                end

                RUN: begin
                    if (!last_step) begin
                        step <= step + 2'd1;
                    end else begin
                        step <= 2'd0;
                        if (address != (count_down ? 4'd0 : 4'd15)) begin
                            address <= count_down ? address - 4'd1 : address + 4'd1;
                        end else begin
                            case (element)
                                DOWN_R1_W0: begin
                                    phase       <= PAUSE;
                                    standby_state <= 1'b1;
                                    hold_state   <= 1'b1;
                                    pause_count <= pause_cycles;
                                    element     <= FINAL_R0;
                                    address     <= 4'd0;
                                end
                                FINAL_R0: begin
                                    if (background == LAST_BACKGROUND) begin
                                        phase      <= DRAIN;
                                        hold_state <= 1'b1;
                                    end else begin
                                        background <= background + 3'd1;
                                        element    <= INIT;
                                        address    <= 4'd0;
                                    end
                                end
                                default: begin
                                    element <= element + 3'd1;
                                    address <= (element == UP_R1_W0 || element == DOWN_R0_W1) ? 4'd15 : 4'd0;
                                end
                            endcase
                        end
                    end
                end

                // Hold CEN high with CLK stopped, then give CEN a whole cycle before the first read
                PAUSE: begin
                    if (pause_count <= 16'd1) begin
                        phase        <= WAKE;
                        standby_state <= 1'b0;
                    end else begin
                        pause_count <= pause_count - 16'd1;
                    end
                end

                // Keep CEN low until the last read's Q is captured, because standby clears Q.
                // Then raise CEN and finish with the compare.
                default: begin
                    drain_last    <= !drain_last;
                    standby_state <= 1'b1;
                    if (drain_last) begin
                        phase <= IDLE;
                        done  <= 1'b1;
                    end
                end
            endcase
        end
    end

endmodule
