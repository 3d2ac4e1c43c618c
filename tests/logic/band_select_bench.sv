`timescale 1fs / 1fs

module band_select_bench;

    // ref_clk in whole femtoseconds, 26 MHz within 0.02 ppm, so that a window has an exact length
    localparam longint REF_HALF     = 19230769;
    localparam longint REF_PERIOD   = 2 * REF_HALF;
    localparam longint WINDOW       = 8 * REF_PERIOD;
    localparam longint SAMPLE_DELAY = 1000;

    // edges after en rises, derived from the RTL: 2 synchroniser edges, the IDLE edge
    // that raises hold and div_en, 3 start edges, then three trials of 10 edges
    localparam int     BUSY_EDGE   = 3;
    localparam int     DONE_EDGE   = 2 + 1 + 3 + 3 * 10;
    localparam int     EDGE_LIMIT  = 60;
    localparam int     AFTER_DONE  = 12;
    localparam int     HALF_CYCLES = 20000;
    localparam int     SEGMENTS    = 2000;
    localparam longint TOGGLES     = 10000;

    // frequencies at vtune 0.6 V in MHz, band 0 to band 7, as the model predicts them from its
    // block simulations of the extracted core ("make record": tt, slow at 1.14 V, fast at 1.26 V)
    localparam real TT_MHZ [8]   = '{2310.1, 2254.3, 2202.3, 2153.4, 2107.7, 2064.4, 2023.7, 1985.1};
    localparam real SLOW_MHZ [8] = '{2272.3, 2214.1, 2160.0, 2109.2, 2062.0, 2017.4, 1975.5, 1935.9};
    localparam real FAST_MHZ [8] = '{2344.0, 2291.1, 2241.5, 2194.8, 2151.1, 2109.5, 2070.3, 2033.1};

    logic       ref_clk;
    logic       en;
    logic       div_clk;
    logic [7:0] target;
    logic [2:0] band;
    logic       hold;
    logic       div_en;
    logic       done;

    // div_clk half period of each band in femtoseconds, as num / den
    longint half_num [8];
    longint half_den [8];
    string  table_name;

    int checks;
    int failures;
    int searches;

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

    initial begin
        ref_clk = 1'b0;
        repeat (HALF_CYCLES) #(REF_HALF) ref_clk = ~ref_clk;
    end

    // vco and divider: div_clk runs at f(band) / 4 while div_en is high, and a new
    // band takes over at the next toggle, keeping the phase
    initial begin
        longint     start;
        longint     toggles;
        logic [2:0] segment_band;

        div_clk = 1'b0;
        repeat (SEGMENTS) begin
            wait (div_en);
            segment_band = band;
            start        = $time;
            toggles      = 0;
            while (div_en && band == segment_band && toggles < TOGGLES) begin
                toggles++;
                #(start + toggles * half_num[segment_band] / half_den[segment_band] - $time);
                div_clk = ~div_clk;
            end
            if (!div_en) div_clk = 1'b0;
        end
    end

    task automatic check(input bit good, input string message);
        checks++;
        if (!good) begin
            failures++;
            $display("FAIL: %s", message);
        end
    endtask

    // band tables
    task automatic load_corner(input int corner);
        real mhz;

        for (int b = 0; b < 8; b++) begin
            case (corner)
                0:       mhz = TT_MHZ[b];
                1:       mhz = SLOW_MHZ[b];
                default: mhz = FAST_MHZ[b];
            endcase
            half_num[b] = 64'd200000000000;
            half_den[b] = longint'(mhz * 100.0);
        end

        case (corner)
            0:       table_name = "tt";
            1:       table_name = "slow";
            default: table_name = "fast";
        endcase
    endtask

    // a window's count depends on div_clk's phase unless the window holds a whole
    // number of periods, so these cases put the band at exactly n periods a window.
    // toggle times are rounded down from exact multiples of the half period, so the
    // rising edges repeat every window length to the femtosecond and every window counts n.
    task automatic snap_band(input int b, input int n);
        half_num[b] = WINDOW;
        half_den[b] = 2 * n;
        table_name  = $sformatf("%s with band %0d at count %0d", table_name, b, n);
    endtask

    function automatic real ideal_count(input int b);
        return real'(WINDOW) * real'(half_den[b]) / (2.0 * real'(half_num[b]));
    endfunction

    function automatic int nearest_count(input int b);
        return int'(ideal_count(b));
    endfunction

    // count >= word, in integers
    function automatic bit reaches(input int b, input int word);
        return WINDOW * half_den[b] >= 2 * half_num[b] * longint'(word);
    endfunction

    // a count between word - 1 and word could land on either side
    function automatic bit ambiguous(input int word);
        longint scaled;

        for (int b = 0; b < 8; b++) begin
            scaled = WINDOW * half_den[b];
            if (scaled > 2 * half_num[b] * longint'(word) - 1 && scaled < 2 * half_num[b] * longint'(word))
                return 1'b1;
        end
        return 1'b0;
    endfunction

    // the band with the most capacitance whose count reaches the target, else band 0
    function automatic int expected_band(input int word);
        for (int b = 7; b >= 0; b--)
            if (reaches(b, word)) return b;
        return 0;
    endfunction

    task automatic raise_en();
        longint offset;

        offset = 2000000 + (longint'(searches) * 3300000) % 34000000;
        searches++;
        @(posedge ref_clk);
        #(offset);
        en = 1'b1;
    endtask

    task automatic drop_en();
        @(posedge ref_clk);
        #(REF_HALF / 3);
        en = 1'b0;
        repeat (3) @(posedge ref_clk);
    endtask

    task automatic search(input string label, input int word, input int expected);
        int         done_edge;
        string      phase_error;
        string      hold_error;
        logic [2:0] chosen;

        target      = 8'(word);
        done_edge   = 0;
        phase_error = "";
        hold_error  = "";
        raise_en();

        for (int edge_number = 1; edge_number <= EDGE_LIMIT && done_edge == 0; edge_number++) begin
            @(posedge ref_clk);
            #(SAMPLE_DELAY);
            if (phase_error == "" && {hold, div_en} != {2{edge_number >= BUSY_EDGE && edge_number < DONE_EDGE}})
                phase_error = $sformatf("hold %b div_en %b after edge %0d", hold, div_en, edge_number);
            if (done) done_edge = edge_number;
        end

        check(done_edge == DONE_EDGE,
              $sformatf("%s: done after edge %0d of en, expected %0d", label, done_edge, DONE_EDGE));
        check(phase_error == "", $sformatf("%s: %s", label, phase_error));
        check(int'(band) == expected,
              $sformatf("%s: band %0d, expected %0d", label, band, expected));

        chosen = band;
        for (int k = 1; k <= AFTER_DONE; k++) begin
            @(posedge ref_clk);
            #(SAMPLE_DELAY);
            if (hold_error == "" && (band != chosen || !done || hold || div_en))
                hold_error = $sformatf("band %0d done %b hold %b div_en %b at edge %0d after done, band was %0d",
                                       band, done, hold, div_en, k, chosen);
        end
        check(hold_error == "", $sformatf("%s: %s", label, hold_error));

        drop_en();
    endtask

    task automatic rule_search(input int word);
        string label;

        label = $sformatf("%s target %0d", table_name, word);
        if (ambiguous(word)) check(1'b0, $sformatf("%s: a band's count is within one of the target", label));
        else search(label, word, expected_band(word));
    endtask

    // en falls at a given edge of a search and rises again for a whole search
    task automatic abort_search(input int word, input int abort_edge);
        string label;

        label  = $sformatf("%s target %0d, en low after edge %0d", table_name, word, abort_edge);
        target = 8'(word);
        raise_en();
        repeat (abort_edge) @(posedge ref_clk);
        #(REF_HALF / 2);
        en = 1'b0;
        #(SAMPLE_DELAY);
        check(band == 3'd0 && !hold && !div_en && !done,
              $sformatf("%s: band %0d hold %b div_en %b done %b", label, band, hold, div_en, done));

        repeat (3) @(posedge ref_clk);
        #(SAMPLE_DELAY);
        check(band == 3'd0 && !hold && !div_en && !done,
              $sformatf("%s, 3 edges later: band %0d hold %b div_en %b done %b", label, band, hold, div_en, done));

        search($sformatf("%s, restarted", label), word, expected_band(word));
    endtask

    initial begin
        int snapped;

        checks   = 0;
        failures = 0;
        searches = 0;
        en       = 1'b0;
        target   = 8'd0;
        repeat (4) @(posedge ref_clk);

        // target word for 2.14 GHz at each corner
        for (int corner = 0; corner < 3; corner++) begin
            load_corner(corner);
            rule_search(165);
        end

        // count exactly at the target, one below and one above
        for (int corner = 0; corner < 3; corner++) begin
            load_corner(corner);
            snapped = expected_band(165);
            snap_band(snapped, nearest_count(snapped));
            for (int word = nearest_count(snapped) - 1; word <= nearest_count(snapped) + 1; word++)
                rule_search(word);
        end

        for (int b = 0; b < 8; b += 7) begin
            load_corner(0);
            snap_band(b, nearest_count(b));
            for (int word = nearest_count(b) - 1; word <= nearest_count(b) + 1; word++)
                rule_search(word);
        end

        // targets beyond every band
        for (int corner = 0; corner < 3; corner++) begin
            load_corner(corner);
            search($sformatf("%s target 0", table_name), 0, 7);
            search($sformatf("%s target 140", table_name), 140, 7);
            search($sformatf("%s target 190", table_name), 190, 0);
            search($sformatf("%s target 255", table_name), 255, 0);
        end

        // en low in the start phase, in the second trial and in the third
        load_corner(0);
        abort_search(165, 4);
        abort_search(165, 20);
        load_corner(1);
        abort_search(165, 31);

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
