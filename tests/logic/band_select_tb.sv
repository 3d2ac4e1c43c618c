`timescale 1ps / 1ps

module band_select_tb;

    localparam real REF_PERIOD = 1.0e6 / 26.0;
    localparam real WINDOW     = 8.0 * REF_PERIOD;
    localparam int  LIMIT      = 39;

    logic       ref_clk;
    logic       en;
    logic       div_clk;
    logic [7:0] target;
    logic [2:0] band;
    logic       hold;
    logic       div_en;
    logic       done;

    int errors;
    int cases;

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

    // divided vco, 625 MHz at band 0, 20 MHz lower per band step
    function automatic real divided_mhz(input int step);
        return 625.0 - 20.0 * step;
    endfunction

    function automatic int half_period(input int step);
        return int'(0.5e6 / divided_mhz(step));
    endfunction

    function automatic real ideal_count(input int step);
        return WINDOW / (2.0 * half_period(step));
    endfunction

    initial begin
        ref_clk = 1'b0;
        forever #(REF_PERIOD / 2.0) ref_clk = ~ref_clk;
    end

    // the divider runs only while div_en is high
    initial begin
        div_clk = 1'b0;
        forever begin
            if (div_en) #(half_period(int'(band))) div_clk = ~div_clk;
            else begin
                div_clk = 1'b0;
                @(posedge div_en);
            end
        end
    end

    task automatic check(input bit good, input string message);
        if (!good) begin
            errors++;
            if (errors <= 20) $display("ERROR %0t: %s", $time, message);
        end
    endtask

    task automatic search(input int word, input int phase_ps);
        int  edges;
        int  chosen;
        real high_side;
        real low_side;

        target = 8'(word);
        #(phase_ps);
        en = 1'b1;
        edges = 0;

        while (!done && edges < 60) begin
            @(posedge ref_clk);
            #1;
            edges++;
            if (edges == 3) check(hold && div_en, "hold and div_en not high at the third edge");
            if (edges > 3 && !done) check(hold && div_en, "hold or div_en fell during the search");
        end

        check(done, $sformatf("no done for target %0d", word));
        check(edges == 36, $sformatf("done after %0d edges, target %0d", edges, word));
        check(edges < LIMIT, "done too late");
        check(!hold && !div_en, "hold or div_en high after done");

        // band b is right if its count reaches the target and the next band's does
        // not, within one count of synchroniser and phase uncertainty
        high_side = ideal_count(int'(band));
        low_side  = band < 7 ? ideal_count(int'(band) + 1) : -1.0;
        check(band == 0 || high_side > word - 1.0,
              $sformatf("target %0d: band %0d counts %.1f, too few", word, band, high_side));
        check(band == 7 || low_side < word + 1.0,
              $sformatf("target %0d: band %0d leaves band %0d at %.1f", word, band, band + 1, low_side));

        chosen = int'(band);
        repeat (5) @(posedge ref_clk);
        #1;
        check(done && !hold && !div_en, "state changed after done");
        check(band == 3'(chosen), "band moved after done");

        #(phase_ps / 3);
        en = 1'b0;
        #1;
        check(band == 0 && !hold && !div_en && !done, "en low did not reset the outputs");
        repeat (3) @(posedge ref_clk);
        cases++;
    endtask

    initial begin
        errors = 0;
        cases  = 0;
        en     = 1'b0;
        target = 8'd0;
        repeat (4) @(posedge ref_clk);

        for (int word = 0; word < 256; word++) search(word, 1000 + 97 * word);

        // en dropped in the middle of a search
        target = 8'd170;
        en = 1'b1;
        repeat (20) @(posedge ref_clk);
        #5000;
        en = 1'b0;
        #1;
        check(band == 0 && !hold && !div_en && !done, "en low mid-search did not reset the outputs");
        repeat (3) @(posedge ref_clk);
        search(170, 3000);

        if (errors == 0) $display("PASS band_select_tb: %0d searches", cases);
        else $display("FAIL band_select_tb: %0d errors in %0d searches", errors, cases);
        $finish;
    end

endmodule
