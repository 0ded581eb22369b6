module cal_sar #(
    parameter int SETTLE_CYCLES = 48,
    parameter int RESET_CYCLES = 2,
    parameter int CHARGE_CYCLES = 8,
    parameter int CODE_MIN = 1,
    parameter int CODE_MAX = 30,
    parameter int OVERLOAD_RUN = 16,
    // the overload run at tt brings both integrators down to the reset switches' own drop within
    // one clock, so 4 clocks leave a wide margin
    parameter int RECOVER_CYCLES = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_cmp,
    input  logic       dout,
    output logic [4:0] code,
    output logic       rep_rst,
    output logic       rep_chg,
    output logic       cal_en,
    output logic       int_rst,
    output logic       cal_done,
    output logic       cal_fail
);

    localparam logic [2:0] SETTLE    = 3'd0;
    localparam logic [2:0] DISCHARGE = 3'd1;
    localparam logic [2:0] CHARGE    = 3'd2;
    localparam logic [2:0] DECIDE    = 3'd3;
    localparam logic [2:0] FINISHED  = 3'd4;

    localparam int COUNT_BITS = $clog2(SETTLE_CYCLES + RESET_CYCLES + CHARGE_CYCLES + 1);
    localparam int RUN_BITS = $clog2(OVERLOAD_RUN);
    localparam int RECOVER_BITS = $clog2(RECOVER_CYCLES + 1);

    logic [2:0]              state;
    logic [COUNT_BITS-1:0]   count;
    logic [2:0]              bit_index;
    logic                    crossed;
    logic [4:0]              trial_bit;
    logic [4:0]              kept_code;
    logic                    dout_bit;
    logic                    last_bit;
    logic [RUN_BITS-1:0]     run_length;
    logic [RECOVER_BITS-1:0] recover_count;

    assign trial_bit = 5'b00001 << bit_index;
    assign kept_code = crossed ? code : (code & ~trial_bit);

    // sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= SETTLE;
            count         <= '0;
            bit_index     <= 3'd4;
            code          <= 5'b10000;
            rep_rst       <= 1'b1;
            rep_chg       <= 1'b0;
            int_rst       <= 1'b1;
            cal_done      <= 1'b0;
            cal_fail      <= 1'b0;
            last_bit      <= 1'b0;
            run_length    <= '0;
            recover_count <= '0;
        end else begin
            case (state)
                SETTLE: begin
                    if (count == COUNT_BITS'(SETTLE_CYCLES - 1)) begin
                        state <= DISCHARGE;
                        count <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                DISCHARGE: begin
                    if (count == COUNT_BITS'(RESET_CYCLES - 1)) begin
                        state   <= CHARGE;
                        count   <= '0;
                        rep_rst <= 1'b0;
                        rep_chg <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                CHARGE: begin
                    if (count == COUNT_BITS'(CHARGE_CYCLES - 1)) begin
                        state   <= DECIDE;
                        count   <= '0;
                        rep_chg <= 1'b0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                DECIDE: begin
                    rep_rst <= 1'b1;
                    if (bit_index == 3'd0) begin
                        state <= FINISHED;
                        code  <= kept_code;
                        if (kept_code >= 5'(CODE_MIN) && kept_code <= 5'(CODE_MAX)) begin
                            cal_done <= 1'b1;
                            int_rst  <= 1'b0;
                        end else begin
                            cal_fail <= 1'b1;
                        end
                    end else begin
                        state     <= DISCHARGE;
                        bit_index <= bit_index - 1'b1;
                        code      <= kept_code | (trial_bit >> 1);
                    end
                end

                // overload recovery, after cal_done only, since cal_fail keeps int_rst high
                FINISHED: begin
                    if (int_rst) begin
                        if (cal_done) begin
                            recover_count <= recover_count - 1'b1;
                            if (recover_count == RECOVER_BITS'(1)) begin
                                int_rst <= 1'b0;
                            end
                        end
                    end else begin
                        last_bit <= dout_bit;
                        if (run_length == '0 || dout_bit != last_bit) begin
                            run_length <= RUN_BITS'(1);
                        end else if (run_length == RUN_BITS'(OVERLOAD_RUN - 1)) begin
                            run_length    <= '0;
                            int_rst       <= 1'b1;
                            recover_count <= RECOVER_BITS'(RECOVER_CYCLES);
                        end else begin
                            run_length <= run_length + 1'b1;
                        end
                    end
                end

                default: begin
                    state <= FINISHED;
                end
            endcase
        end
    end

    // decision edge and read-back
    // cal_en moves on the falling edge so that the clock gate's latch sees it half a period
    // away from either rising edge, and the comparator is read half a period after it fires.
    // dout is read there too, half a period after the decision that sets it and 12.5 ns before
    // the next decision can move it, because the loop comparator's slow decisions at ss_cold
    // settle dout well after 5 ns.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal_en   <= 1'b0;
            crossed  <= 1'b0;
            dout_bit <= 1'b0;
        end else begin
            cal_en   <= (state == CHARGE) && (count == COUNT_BITS'(CHARGE_CYCLES - 1));
            dout_bit <= dout;
            if (state == DECIDE) begin
                crossed <= cal_cmp;
            end
        end
    end

endmodule
