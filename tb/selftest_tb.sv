// Self-test controller testbench

`timescale 1ns / 1ps

module selftest_tb;

    localparam real HALF_PERIOD = 50.0;
    localparam int  EXPECTED_CLOCKS = 18;
    localparam int  CLOCK_LIMIT = 32;

    // Comparator model modes
    localparam int GOOD = 0;
    localparam int FLIP_STATE = 1;
    localparam int STUCK_HIGH = 2;
    localparam int DIRECT = 3;
    localparam int PATTERN = 4;

    logic       tclk = 1'b0;
    logic       trst_n = 1'b1;
    logic       test = 1'b0;
    logic       dec = 1'b0;
    logic       test_en, rf_pol, lo_pol, comp_clk, pass, done, dec_out;
    logic [3:0] sig;

    int failures = 0;
    int checks = 0;
    int model_mode = GOOD;
    int flipped_state = 0;
    logic [3:0] decisions = 4'b0000;
    int edges = 0;
    int done_edge = -1;
    int pass_edge = -1;
    int strobes = 0;
    int strobe_edge [4];
    logic [1:0] strobe_state [4];
    int runt_strobes = 0;
    int unknown_outputs = 0;
    bit watch_unknown = 1'b0;

    selftest dut (
        .tclk, .trst_n, .test, .dec,
        .test_en, .rf_pol, .lo_pol, .comp_clk,
        .sig, .pass, .done, .dec_out
    );

    // Hold a second copy in reset from time 0
    // Its reset has no edge, as at power-up in the mixed-signal bench, so
    // only a clock edge under reset can clear it.
    logic [10:0] powerup_outputs;

    selftest powerup (
        .tclk, .trst_n(1'b0), .test(1'b1), .dec,
        .test_en(powerup_outputs[10]), .rf_pol(powerup_outputs[9]),
        .lo_pol(powerup_outputs[8]), .comp_clk(powerup_outputs[7]),
        .sig(powerup_outputs[6:3]), .pass(powerup_outputs[2]),
        .done(powerup_outputs[1]), .dec_out(powerup_outputs[0])
    );

    // Model the comparator and its output latch
    always @(posedge comp_clk) begin
        if (strobes < 4) begin
            strobe_edge[strobes] = edges;
            strobe_state[strobes] = {rf_pol, lo_pol};
        end
        strobes++;
        if (tclk !== 1'b1) runt_strobes++;
        #2;
        case (model_mode)
            GOOD:       dec = (rf_pol == lo_pol);
            FLIP_STATE: dec = (rf_pol == lo_pol) ^ ({rf_pol, lo_pol} == flipped_state[1:0]);
            STUCK_HIGH: dec = 1'b1;
            PATTERN:    dec = decisions[2'd3 - {rf_pol, lo_pol}];
            default:    ;
        endcase
    end

    always @(negedge comp_clk)
        if (tclk !== 1'b0) runt_strobes++;

    // Count clocks and flag edges
    always @(posedge tclk) edges++;
    always @(posedge done) done_edge = edges;
    always @(posedge pass) pass_edge = edges;

    // Watch for unknown outputs
    // Reduction XOR is used because Icarus 13 gives $isunknown of a
    // concatenation as 1 even when every bit is known.
    wire [10:0] all_outputs = {test_en, rf_pol, lo_pol, comp_clk, sig, pass, done, dec_out};

    function automatic bit has_unknown(input logic [10:0] value);
        return (^value) === 1'bx;
    endfunction

    always @(all_outputs)
        if (watch_unknown && has_unknown(all_outputs))
            unknown_outputs++;

    task automatic check(input string what, input bit ok);
        checks++;
        if (ok) begin
            $display("  ok    %s", what);
        end else begin
            failures++;
            $display("  FAIL  %s", what);
        end
    endtask

    task automatic clocks(input int count);
        repeat (count) begin
            tclk = 1'b1;
            #(HALF_PERIOD);
            tclk = 1'b0;
            #(HALF_PERIOD);
        end
    endtask

    task automatic reset_block();
        trst_n = 1'b0;
        #20;
        trst_n = 1'b1;
        edges = 0;
        done_edge = -1;
        pass_edge = -1;
        strobes = 0;
        #10;
    endtask

    task automatic restart_counts();
        edges = 0;
        done_edge = -1;
        pass_edge = -1;
        strobes = 0;
    endtask

    task automatic clocks_until_done(input int limit);
        int count = 0;
        while (done !== 1'b1 && count < limit) begin
            clocks(1);
            count++;
        end
    endtask

    initial begin
        $display("selftest_tb: TCLK %0.1f MHz", 1000.0 / (2.0 * HALF_PERIOD));

        // Check outputs under and after reset
        $display("reset test");
        test = 1'b1;
        dec = 1'b0;
        #5;
        trst_n = 1'b0;
        #5;
        check("outputs known under reset, TEST high",
              !has_unknown(all_outputs));
        test = 1'b0;
        #5;
        check("outputs known under reset, TEST low",
              !has_unknown(all_outputs));
        test = 1'b1;
        clocks(1);
        check("outputs known after a clock under reset", !has_unknown(all_outputs));
        check("held reset clears at the first clock", !has_unknown(powerup_outputs));
        trst_n = 1'b1;
        #5;
        check("outputs known after reset release",
              !has_unknown(all_outputs));
        check("flags and signature clear after reset",
              {sig, pass, done, rf_pol, lo_pol} === 8'b0);
        watch_unknown = 1'b1;

        // Run a good self-test
        $display("good run");
        model_mode = GOOD;
        test = 1'b1;
        #5;
        check("test_en follows TEST at once", test_en === 1'b1);
        reset_block();
        clocks(EXPECTED_CLOCKS - 1);
        check("DONE low before clock 18", done === 1'b0 && pass === 1'b0);
        clocks_until_done(CLOCK_LIMIT);
        $display("  DONE at clock %0d, PASS at clock %0d, SIG %b", done_edge, pass_edge, sig);
        check("signature 1001", sig === 4'b1001);
        check("PASS and DONE high", pass === 1'b1 && done === 1'b1);
        check("DONE at clock 18", done_edge == EXPECTED_CLOCKS);
        check("PASS at clock 18", pass_edge == EXPECTED_CLOCKS);
        check("PASS within 32 clocks", pass_edge > 0 && pass_edge <= CLOCK_LIMIT);
        check("four strobes", strobes == 4);
        check("strobes at clocks 5 9 13 17",
              strobe_edge[0] == 5 && strobe_edge[1] == 9 && strobe_edge[2] == 13 && strobe_edge[3] == 17);
        check("strobed states 00 01 10 11",
              strobe_state[0] == 2'b00 && strobe_state[1] == 2'b01 &&
              strobe_state[2] == 2'b10 && strobe_state[3] == 2'b11);
        check("strobes span the TCLK high phase", runt_strobes == 0);
        check("test_en high through the run", test_en === 1'b1);
        clocks(6);
        check("flags hold after DONE", pass === 1'b1 && done === 1'b1 && sig === 4'b1001 && strobes == 4);

        // Fail one state at a time
        for (int state = 0; state < 4; state++) begin
            $display("failing run, state %02b wrong", state[1:0]);
            model_mode = FLIP_STATE;
            flipped_state = state;
            test = 1'b0;
            #10;
            test = 1'b1;
            #10;
            restart_counts();
            clocks_until_done(CLOCK_LIMIT);
            $display("  SIG %b", sig);
            check("DONE high", done === 1'b1);
            check("PASS low", pass === 1'b0);
            check("signature has the wrong bit", sig === (4'b1001 ^ (4'b1000 >> state)));
        end

        // Run every pattern of decisions
        // State n's decision belongs in SIG[3-n], and only 1001 passes.
        $display("every decision pattern");
        begin
            int pattern_misses;
            pattern_misses = 0;
            for (int pattern = 0; pattern < 16; pattern++) begin
                model_mode = PATTERN;
                decisions = pattern[3:0];
                test = 1'b0;
                #10;
                test = 1'b1;
                #10;
                restart_counts();
                clocks_until_done(CLOCK_LIMIT);
                if (done !== 1'b1 || sig !== decisions || pass !== (decisions == 4'b1001)
                        || done_edge != EXPECTED_CLOCKS) begin
                    pattern_misses++;
                    $display("  pattern %b: SIG %b PASS %b DONE %b at clock %0d",
                             decisions, sig, pass, done, done_edge);
                end
            end
            check("SIG and PASS right for all 16 patterns", pattern_misses == 0);
        end

        // Rerun without TRST_N after a pass
        $display("rerun after a pass");
        model_mode = GOOD;
        test = 1'b0;
        #10;
        test = 1'b1;
        #10;
        restart_counts();
        clocks_until_done(CLOCK_LIMIT);
        check("first run passes", pass === 1'b1 && done === 1'b1);
        model_mode = STUCK_HIGH;
        clocks(2);
        test = 1'b0;
        #10;
        check("TEST low clears DONE and PASS", done === 1'b0 && pass === 1'b0 && sig === 4'b0000);
        test = 1'b1;
        #10;
        restart_counts();
        clocks(1);
        check("DONE low as the rerun starts", done === 1'b0 && pass === 1'b0);
        clocks_until_done(CLOCK_LIMIT);
        $display("  DONE at clock %0d, SIG %b", done_edge, sig);
        check("rerun finishes", done === 1'b1);
        check("rerun PASS low", pass === 1'b0);
        check("rerun signature 1111", sig === 4'b1111);
        check("rerun DONE at clock 18 after TEST", done_edge == EXPECTED_CLOCKS);

        // Clear with TCLK stopped
        $display("clear with TCLK stopped");
        for (int level = 0; level < 2; level++) begin
            model_mode = GOOD;
            test = 1'b0;
            #10;
            test = 1'b1;
            #10;
            restart_counts();
            clocks_until_done(CLOCK_LIMIT);
            check($sformatf("run passes before the stop (TCLK held %0d)", level), pass === 1'b1);
            tclk = level[0];
            #30;
            test = 1'b0;
            #30;
            check($sformatf("TEST low clears SIG, PASS and DONE (TCLK held %0d)", level),
                  {sig, pass, done} === 6'b0);
            tclk = 1'b0;
            #20;
        end

        // Restart mid-run
        $display("TEST low in the middle of a run");
        model_mode = GOOD;
        test = 1'b1;
        #10;
        restart_counts();
        clocks(10);
        test = 1'b0;
        #10;
        check("state and flags cleared", {rf_pol, lo_pol, sig, pass, done} === 8'b0);
        test = 1'b1;
        #23;
        restart_counts();
        clocks_until_done(CLOCK_LIMIT);
        check("restarted run passes at clock 18", pass === 1'b1 && done_edge == EXPECTED_CLOCKS);

        // Reset in the middle of a run
        $display("TRST_N low in the middle of a run");
        test = 1'b0;
        #10;
        test = 1'b1;
        #10;
        clocks(9);
        trst_n = 1'b0;
        #10;
        check("TRST_N clears the run", {rf_pol, lo_pol, sig, pass, done} === 8'b0);
        trst_n = 1'b1;
        #10;
        restart_counts();
        clocks_until_done(CLOCK_LIMIT);
        check("run after TRST_N passes at clock 18", pass === 1'b1 && done_edge == EXPECTED_CLOCKS);

        // Sense mode
        $display("sense mode");
        model_mode = DIRECT;
        test = 1'b0;
        #10;
        check("test_en low", test_en === 1'b0);
        begin
            int follows;
            int dec_follows;
            follows = 1;
            dec_follows = 1;
            for (int cycle = 0; cycle < 8; cycle++) begin
                dec = cycle[0] ^ cycle[2];
                tclk = 1'b1;
                #1;
                if (comp_clk !== 1'b1) follows = 0;
                if (dec_out !== dec) dec_follows = 0;
                #(HALF_PERIOD - 1);
                tclk = 1'b0;
                #1;
                if (comp_clk !== 1'b0) follows = 0;
                if (dec_out !== dec) dec_follows = 0;
                #(HALF_PERIOD - 1);
            end
            check("comp_clk follows TCLK", follows == 1);
            check("DEC follows dec", dec_follows == 1);
        end
        strobes = 0;
        tclk = 1'b0;
        dec = 1'b1;
        #500;
        check("comparator idle with TCLK still", strobes == 0 && comp_clk === 1'b0);
        check("DEC follows dec with TCLK still", dec_out === 1'b1);

        check("no unknown output after reset", unknown_outputs == 0);
        $display("%0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
