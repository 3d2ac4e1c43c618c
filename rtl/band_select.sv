module band_select (
    input  logic       ref_clk,
    input  logic       en,
    input  logic       div_clk,
    input  logic [7:0] target,
    output logic [2:0] band,
    output logic       hold,
    output logic       div_en,
    output logic       done
);

    localparam int START_CYCLES  = 3;
    localparam int WINDOW_CYCLES = 8;
    localparam int TRIAL_CYCLES  = WINDOW_CYCLES + 2;

    typedef enum logic [1:0] {
        IDLE,
        START,
        TRIAL,
        FINISHED
    } state_t;

    // reset synchroniser
    logic [1:0] enable_sync;
    logic       reset_n;

    always_ff @(posedge ref_clk or negedge en) begin
        if (!en) enable_sync <= 2'b00;
        else     enable_sync <= {enable_sync[0], 1'b1};
    end

    assign reset_n = enable_sync[1];

    // search state machine
    state_t     state;
    logic [3:0] step;
    logic [1:0] bit_index;
    logic       window;
    logic       clear;
    logic [7:0] count;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= IDLE;
            step      <= '0;
            bit_index <= '0;
            band      <= '0;
            hold      <= 1'b0;
            div_en    <= 1'b0;
            done      <= 1'b0;
            clear     <= 1'b0;
            window    <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state  <= START;
                    step   <= '0;
                    hold   <= 1'b1;
                    div_en <= 1'b1;
                end

                START: begin
                    if (step == 4'(START_CYCLES - 1)) begin
                        state     <= TRIAL;
                        step      <= '0;
                        bit_index <= 2'd2;
                        band      <= 3'b100;
                        clear     <= 1'b1;
                    end else begin
                        step <= step + 4'd1;
                    end
                end

                TRIAL: begin
                    clear  <= 1'b0;
                    window <= step < 4'(WINDOW_CYCLES);
                    if (step == 4'(TRIAL_CYCLES - 1)) begin
                        // the count has been held since the window closed, so
                        // this bus crosses from div_clk without a synchroniser
                        if (count < target) band[bit_index] <= 1'b0;
                        step <= '0;
                        if (bit_index == 2'd0) begin
                            state  <= FINISHED;
                            hold   <= 1'b0;
                            div_en <= 1'b0;
                            done   <= 1'b1;
                        end else begin
                            bit_index              <= bit_index - 2'd1;
                            band[bit_index - 2'd1] <= 1'b1;
                            clear                  <= 1'b1;
                        end
                    end else begin
                        step <= step + 4'd1;
                    end
                end

                default: state <= FINISHED;
            endcase
        end
    end

    // div_clk domain
    // en releases these flops asynchronously to div_clk. That is safe because
    // window and clear stay low for several ref_clk cycles after release.
    logic [1:0] window_sync;
    logic [1:0] clear_sync;

    always_ff @(posedge div_clk or negedge en) begin
        if (!en) begin
            window_sync <= 2'b00;
            clear_sync  <= 2'b00;
        end else begin
            window_sync <= {window_sync[0], window};
            clear_sync  <= {clear_sync[0], clear};
        end
    end

    always_ff @(posedge div_clk or negedge en) begin
        if (!en)                                count <= '0;
        else if (clear_sync[1])                 count <= '0;
        else if (window_sync[1] && count != '1) count <= count + 8'd1;
    end

endmodule
