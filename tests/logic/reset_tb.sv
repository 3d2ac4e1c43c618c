`timescale 1ps / 1ps

module reset_tb;

    localparam real REF_PERIOD = 1.0e6 / 26.0;
    localparam int  DIV_HALF   = 934;

    logic       ref_clk;
    logic       en;
    logic       div_clk;
    logic [7:0] target;
    logic [2:0] band;
    logic       hold;
    logic       div_en;
    logic       done;
    logic       watching;

    int errors;
    int unknown;
    int samples;

    band_select dut (
        .ref_clk(ref_clk),
        .en     (en),
        .div_clk(div_clk),
        .target (target),
        .band   (band),
        .hold   (hold),
        .div_en (div_en),
        .done   (done)
    );

    // clocks start unknown and only begin after the reset has been applied
    initial begin
        ref_clk = 1'bx;
        #5000;
        ref_clk = 1'b0;
        forever #(REF_PERIOD / 2.0) ref_clk = ~ref_clk;
    end

    initial begin
        div_clk = 1'bx;
        #5000;
        div_clk = 1'b0;
        forever #(DIV_HALF) div_clk = ~div_clk;
    end

    task automatic check_known(input string where);
        samples++;
        // reduction xor instead of $isunknown, which Icarus 13 mistakes for true inside an if
        if ((^{band, hold, div_en, done, dut.count}) === 1'bx) begin
            errors++;
            unknown++;
            if (errors <= 20)
                $display("ERROR %0t: unknown %s: band %b hold %b div_en %b done %b count %b",
                         $time, where, band, hold, div_en, done, dut.count);
        end
    endtask

    task automatic check_reset(input string where);
        check_known(where);
        if (band !== 3'b000 || hold !== 1'b0 || div_en !== 1'b0 || done !== 1'b0) begin
            errors++;
            if (errors <= 20) $display("ERROR %0t: outputs not cleared %s", $time, where);
        end
    endtask

    always @(posedge ref_clk or negedge ref_clk) if (watching) check_known("at a ref_clk edge");
    always @(posedge div_clk) if (watching) check_known("at a div_clk edge");

    initial begin
        errors   = 0;
        unknown  = 0;
        samples  = 0;
        watching = 1'b0;
        target   = 8'd165;

        en = 1'bx;
        #10;
        en = 1'b0;
        #1;
        check_reset("with en low and no clock");
        watching = 1'b1;

        #20000;
        check_reset("with en low and clocks running");

        en = 1'b1;
        repeat (45) @(posedge ref_clk);
        if (done !== 1'b1) begin
            errors++;
            $display("ERROR %0t: no done after 45 cycles", $time);
        end

        #3000;
        en = 1'b0;
        #1;
        check_reset("after en fell");

        #20000;
        en = 1'b1;
        repeat (17) @(posedge ref_clk);
        #7000;
        en = 1'b0;
        #1;
        check_reset("after en fell mid-search");

        // en pulse shorter than a ref_clk cycle
        #20000;
        en = 1'b1;
        #3000;
        en = 1'b0;
        #1;
        check_reset("after a short en pulse");
        repeat (5) @(posedge ref_clk);
        #1;
        check_reset("cycles after a short en pulse");

        if (errors == 0) $display("PASS reset_tb: %0d samples", samples);
        else $display("FAIL reset_tb: %0d errors in %0d samples", errors, samples);
        $display("unknown_outputs = %0d", unknown);
        $display("reset_failures = %0d", errors);
        $finish;
    end

endmodule
