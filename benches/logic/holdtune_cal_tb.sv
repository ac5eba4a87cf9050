`timescale 1ns / 1ps

module holdtune_cal_tb;

    localparam int CODES = 16;
    localparam int FIELDS = 6 + CODES;
    localparam int DONE_EDGE = 52;
    localparam int APPLY_EDGE = DONE_EDGE - 1;
    localparam int HOLD_EDGES = 8;

    localparam int STUCK_NONE = 0;
    localparam int STUCK_LOW = 1;
    localparam int STUCK_HIGH = 2;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       win;
    logic [3:0] code;
    logic       track;
    logic       cmp_en;
    logic       sample;
    logic       done;

    holdtune_cal dut (
        .clk(clk), .rst_n(rst_n), .win(win), .code(code), .track(track), .cmp_en(cmp_en),
        .sample(sample), .done(done)
    );

    always #5 clk = ~clk;

    // case under test
    string case_name;
    int    stuck = STUCK_NONE;
    int    file_code;
    real   lose_bias;
    real   offset;
    real   held_error;
    real   level [CODES];

    int cases = 0;
    int failures = 0;

    function automatic logic decide(real new_level, real best_level);
        return new_level - best_level + offset - lose_bias + held_error > 0.0;
    endfunction

    // held branches and comparator latch
    real  vnew = 0.0;
    real  vbest = 0.0;
    logic latched = 1'b0;

    always @(negedge clk) begin
        if (track)
            vnew = level[code];
        if (sample)
            vbest = level[code];
        if (cmp_en)
            latched = decide(vnew, vbest);
    end

    assign win = stuck == STUCK_HIGH ? 1'b1 : stuck == STUCK_LOW ? 1'b0 : latched;

    task automatic fail(string check);
        failures++;
        $display("fail %s: %s", case_name, check);
    endtask

    // the search's rule, replayed from the levels alone
    int   best;
    logic kept [CODES];

    task automatic replay();
        real held;
        best = 0;
        held = level[0];
        kept[0] = 1'b1;
        for (int index = 1; index < CODES; index++) begin
            kept[index] = stuck == STUCK_HIGH || (stuck == STUCK_NONE && decide(level[index], held));
            if (kept[index]) begin
                best = index;
                held = level[index];
            end
        end
    endtask

    function automatic string outputs(logic [3:0] code_seen, logic track_seen, logic cmp_en_seen, logic sample_seen);
        return $sformatf("code %0d track %0d cmp_en %0d sample %0d", code_seen, track_seen, cmp_en_seen, sample_seen);
    endfunction

    task automatic expect_outputs(string step, logic [3:0] code_wanted, logic track_wanted, logic cmp_en_wanted,
                                  logic sample_wanted);
        if (code !== code_wanted || track !== track_wanted || cmp_en !== cmp_en_wanted || sample !== sample_wanted)
            fail($sformatf("%s: %s, expected %s", step, outputs(code, track, cmp_en, sample),
                           outputs(code_wanted, track_wanted, cmp_en_wanted, sample_wanted)));
    endtask

    task automatic run_case();
        int done_edge = 0;
        int index;

        replay();
        if (best != file_code)
            fail($sformatf("reference: the rule gives code %0d, the case file %0d", best, file_code));

        // reset, held over a few clocks
        #2 rst_n = 1'b0;
        #1 expect_outputs("in reset", 4'd0, 1'b1, 1'b0, 1'b1);
        if (done !== 1'b0)
            fail("in reset: done high");
        repeat (3) @(posedge clk);
        #1 expect_outputs("in reset, clocked", 4'd0, 1'b1, 1'b0, 1'b1);
        @(negedge clk);
        rst_n = 1'b1;

        // search, edge by edge from the release
        for (int edge_count = 1; edge_count <= DONE_EDGE + HOLD_EDGES; edge_count++) begin
            @(posedge clk);
            #1;
            if (done === 1'b1 && done_edge == 0)
                done_edge = edge_count;
            index = (edge_count - 3) / 3;
            if (edge_count < 3)
                expect_outputs($sformatf("synchroniser edge %0d", edge_count), 4'd0, 1'b1, 1'b0, 1'b1);
            else if (edge_count < APPLY_EDGE) begin
                case ((edge_count - 3) % 3)
                    0: expect_outputs($sformatf("code %0d, first cycle", index), 4'(index), 1'b1, 1'b0, 1'b0);
                    1: expect_outputs($sformatf("code %0d, compare cycle", index), 4'(index), 1'b0, 1'b1, 1'b0);
                    default: expect_outputs($sformatf("code %0d, decision cycle", index), 4'(index), 1'b0, 1'b0,
                                            kept[index]);
                endcase
            end else if (edge_count == APPLY_EDGE)
                expect_outputs("apply", 4'(best), 1'b0, 1'b0, 1'b0);
            else if (edge_count == DONE_EDGE) begin
                if (code !== 4'(best))
                    fail($sformatf("chosen code %0d, expected %0d", code, best));
                expect_outputs("done", 4'(best), 1'b0, 1'b0, 1'b0);
            end else if (done !== 1'b1 || code !== 4'(best))
                fail($sformatf("%0d cycles after done: done %0d code %0d, expected done 1 code %0d",
                               edge_count - DONE_EDGE, done, code, best));
        end

        if (done_edge != DONE_EDGE)
            fail($sformatf("done rose %0d cycles after the release, expected %0d", done_edge, DONE_EDGE));
        cases++;
    endtask

    // one case a line: name, stuck mode, chosen code, lose bias, offset, held error, 16 levels (mV)
    function automatic int tokens(string line);
        int count = 0;
        logic in_word = 1'b0;
        for (int position = 0; position < line.len(); position++) begin
            logic blank = line[position] inside {" ", "\t", "\n", "\r"};
            if (!blank && !in_word)
                count++;
            in_word = !blank;
        end
        return count;
    endfunction

    function automatic logic whole_number(string word);
        if (word.len() == 0)
            return 1'b0;
        for (int position = 0; position < word.len(); position++)
            if (!(word[position] inside {["0":"9"]}))
                return 1'b0;
        return 1'b1;
    endfunction

    initial begin
        string path;
        string line;
        string stuck_word;
        string code_word;
        int    handle;
        int    line_number;
        int    found;

        line_number = 0;
        if (!$value$plusargs("cases=%s", path))
            $fatal(1, "no case file: give +cases=FILE");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "cannot open the case file %s", path);

        // run_n starts low in Verilator, so its first falling edge needs the synchroniser filled
        repeat (3) @(posedge clk);

        while ($fgets(line, handle) > 0) begin
            line_number++;
            if (tokens(line) == 0 || line[0] == "#")
                continue;
            found = $sscanf(line, "%s %s %s %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f",
                            case_name, stuck_word, code_word, lose_bias, offset, held_error,
                            level[0], level[1], level[2], level[3], level[4], level[5], level[6], level[7],
                            level[8], level[9], level[10], level[11], level[12], level[13], level[14], level[15]);
            if (found != FIELDS || tokens(line) != FIELDS || !whole_number(code_word))
                $fatal(1, "%s line %0d: expected %0d fields (name, stuck mode, code, lose bias, offset, held error, 16 levels)",
                       path, line_number, FIELDS);
            case (stuck_word)
                "none": stuck = STUCK_NONE;
                "stuck0": stuck = STUCK_LOW;
                "stuck1": stuck = STUCK_HIGH;
                default: $fatal(1, "%s line %0d: unknown stuck mode %s", path, line_number, stuck_word);
            endcase
            file_code = code_word.atoi();
            run_case();
        end
        $fclose(handle);

        if (cases == 0)
            $fatal(1, "no case in %s", path);
        $display("cases read: %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
