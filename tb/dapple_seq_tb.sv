// =============================================================================
// dapple_seq_tb.sv: sequencer benches, model check and reset
// =============================================================================

`timescale 1ns / 1ps

// =============================================================================
// Model check and directed cases
// =============================================================================
module dapple_seq_tb;
    localparam int    N_CHOP  = 10;
    localparam int    N_READY = 52;
    localparam real   T       = 10_000.0;  // CLK period, ns (100 kHz)

    logic clk = 1'b0, pd = 1'b1, vrok = 1'b0;
    logic clk_on = 1'b1;
    wire  bias_en, chop_ck, filt_en, pre, ready;
    int   failures = 0;

    dapple_seq #(.N_CHOP(N_CHOP), .N_READY(N_READY)) dut (
        .clk(clk), .pd(pd), .vrok(vrok), .bias_en(bias_en), .chop_ck(chop_ck),
        .filt_en(filt_en), .pre(pre), .ready(ready));

    always #(T / 2) if (clk_on) clk = ~clk;

    // ---- the model ----
    // The sequence in edges of CLK counted from PD's release. vrok is seen two edges late, and k
    // counts the edges in a row, ending now, at which that delayed vrok was high.
    int  edges;        // rising edges since PD was released (saturating)
    bit  vd1, vd2;     // vrok as seen one and two edges late
    int  k;            // edges in a row with the delayed vrok high since vrok last fell
    bit  m_chop;       // chopping enabled (changes at rising edges)
    bit  m_gate;       // the gate as seen by chop_ck
    always @(posedge clk or posedge pd) begin
        if (pd) begin
            edges = 0; vd1 = 0; vd2 = 0; k = 0; m_chop = 0;
        end else begin
            edges = (edges < 1000) ? edges + 1 : edges;
            k = !vd2 ? 0 : (k < N_READY ? k + 1 : k);
            vd2 = vd1; vd1 = vrok;
            m_chop = k >= N_CHOP - 1;   // the gate opens in the low phase before count N_CHOP
        end
    end
    // Any fall of vrok, however short, clears the delayed copies and the count at once.
    always @(negedge vrok) if (!pd) begin vd1 = 0; vd2 = 0; k = 0; end
    always @(negedge clk or posedge pd) m_gate = pd ? 0 : m_chop;
    function automatic bit m_bias();  return !pd && edges >= 2;            endfunction
    function automatic bit m_ready(); return !pd && k >= N_READY && vrok;   endfunction
    function automatic bit m_pre();   return m_bias() && !m_chop;           endfunction
    function automatic bit m_ck();    return clk && m_gate && !pd;          endfunction

    task automatic compare(string where);
        if (bias_en !== m_bias() || filt_en !== m_bias() || pre !== m_pre() ||
            ready !== m_ready() || chop_ck !== m_ck()) begin
            failures++;
            if (failures <= 20)
                $display("MISMATCH %s at %0t: bias_en %b/%b filt_en %b pre %b/%b ready %b/%b chop_ck %b/%b",
                         where, $time, bias_en, m_bias(), filt_en, pre, m_pre(), ready, m_ready(),
                         chop_ck, m_ck());
        end
    endtask

    // Compare just before every edge of CLK, and once more in the middle of each phase.
    always @(posedge clk or negedge clk) begin
        #(T / 4) compare("mid-phase");
        #(T / 4 - 1) compare("before edge");
    end

    task automatic check(bit ok, string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s at %0t", what, $time);
        end
    endtask

    // ---- directed cases with absolute times ----
    realtime t_pd, t_chop, t_ready;
    always @(posedge chop_ck) if (t_chop == 0) t_chop = $realtime;
    always @(posedge ready)   if (t_ready == 0) t_ready = $realtime;

    task automatic wake(real vrok_delay_after_bias, int run_cycles);
        // PD falls a quarter period after a falling edge; vrok rises its delay after bias_en.
        @(negedge clk); #(T / 4);
        pd = 0; t_pd = $realtime; t_chop = 0; t_ready = 0;
        // bias_en rises on a CLK edge, so vrok would too: 1 ns later keeps the flops' reading of
        // it (the next edge) free of a race with the clear's release.
        wait (bias_en === 1'b1);
        #(vrok_delay_after_bias + 1) vrok = 1;
        repeat (run_cycles) @(posedge clk);
    endtask

    task automatic power_down();
        @(negedge clk); #(T / 8);
        pd = 1; vrok = 0;
        #1 check(!bias_en && !filt_en && !pre && !ready && !chop_ck, "PD clears every output at once");
        repeat (3) @(posedge clk);
    endtask

    int seed = 20261225;
    int wait_cycles;
    initial begin
        $timeformat(-9, 0, " ns", 0);
        repeat (4) @(posedge clk);

        // 1. vrok at its latest: 150 us after bias_en.
        wake(150_000.0, 100);
        check(t_chop > 0 && (t_chop - t_pd) <= 30 * T, "chopping starts by cycle 30 with vrok at its latest");
        check(t_ready > 0 && (t_ready - t_pd) <= 90 * T, "READY rises by cycle 90 with vrok at its latest");
        check(t_ready - t_chop >= 42 * T - 1, "42 cycles of settling between chopping and READY");
        // The two times in cycles after PD falls, for the configuration's own rows (a time that
        // never came prints as -1 and fails them).
        $display("chop_cycle_latest = %0.2f", t_chop > 0 ? (t_chop - t_pd) / T : -1.0);
        $display("ready_cycle_latest = %0.2f", t_ready > 0 ? (t_ready - t_pd) / T : -1.0);
        power_down();

        // 2. a fast core: vrok 20 us after bias_en; settling time kept.
        wake(20_000.0, 100);
        check(t_chop > 0 && t_ready > 0, "chopping and READY with a fast core");
        check(t_ready - t_chop >= 42 * T - 1, "42 cycles of settling with a fast core");

        // 3. VROK dips after READY: READY falls at once, the count restarts.
        #(T / 3) vrok = 0;
        #1 check(!ready, "READY falls at once with VROK");
        repeat (5) @(posedge clk);
        check(!ready && pre && !chop_ck, "after a VROK dip: held phase, precharge, no READY");
        #1 vrok = 1; t_chop = 0; t_ready = 0;  // 1 ns after the edge, clear of its race
        repeat (80) @(posedge clk);
        check(ready, "READY again after VROK returns");
        power_down();

        // 4. VROK low for 1 us between two CLK edges after READY, then for 1 us during the
        // count: each costs a fresh count of N_READY cycles from the pulse.
        wake(20_000.0, 100);
        check(ready, "READY before the pulse");
        @(negedge clk); #(T / 3);
        vrok = 0; #1000 vrok = 1;
        #1 check(!ready, "READY low after a 1 us VROK pulse between two edges");
        wait_cycles = 0;
        while (!ready && wait_cycles < 200) begin @(posedge clk); wait_cycles++; end
        check(wait_cycles >= N_READY, $sformatf("READY back only after a fresh count (%0d cycles)", wait_cycles));
        power_down();
        wake(20_000.0, 30);
        check(!ready, "no READY 30 cycles after PD");
        @(negedge clk); #(T / 8);
        vrok = 0; #1000 vrok = 1;
        wait_cycles = 0;
        while (!ready && wait_cycles < 200) begin @(posedge clk); wait_cycles++; end
        check(wait_cycles >= N_READY, $sformatf("a pulse during the count restarts it (%0d cycles)", wait_cycles));
        power_down();

        // 5. a core that never starts: bias stays, READY and chopping never come.
        @(negedge clk); #(T / 4);
        pd = 0; t_chop = 0; t_ready = 0;
        repeat (200) @(posedge clk);
        check(bias_en && pre && !ready && t_chop == 0, "no VROK: no chopping, no READY");
        power_down();

        // 6. no CLK: PD released, but bias_en never rises.
        @(negedge clk); clk_on = 0;
        #(T / 4) pd = 0;
        #(20 * T) check(!bias_en && !filt_en && !pre && !ready && !chop_ck, "no bias without CLK");
        pd = 1; #(T) clk_on = 1;
        repeat (3) @(posedge clk);

        // 7. PD during the sequence, before READY.
        wake(30_000.0, 40);
        power_down();

        // 8. random PD and VROK, compared with the model all along.
        for (int i = 0; i < 400; i++) begin
            wait_cycles = $urandom(seed) % 120;
            seed = seed + 1;
            #(($urandom(seed) % int'(T)) + 0.5);
            seed = seed + 1;
            case ($urandom(seed) % 4)
                0: pd = ~pd;
                1, 2: vrok = ~vrok;
                default: ;
            endcase
            seed = seed + 1;
            repeat (wait_cycles) @(posedge clk);
        end

        $display("failures = %0d", failures);
        $finish;
    end
endmodule


// =============================================================================
// Reset from unknown registers
// =============================================================================
// Icarus starts every register at X, and PD is high from time 0 as it must be while DVDD ramps.
module dapple_seq_reset_tb;
    localparam real T = 10_000.0;
    logic clk = 1'b0, pd, vrok = 1'b0;
    wire  bias_en, chop_ck, filt_en, pre, ready;
    int   unknowns = 0, samples = 0;

    initial pd = 1'b1;              // PD goes high at time 0, from unknown

    dapple_seq dut (.clk(clk), .pd(pd), .vrok(vrok), .bias_en(bias_en), .chop_ck(chop_ck),
                    .filt_en(filt_en), .pre(pre), .ready(ready));

    always #(T / 2) clk = ~clk;

    initial begin
        $timeformat(-9, 3, " ns", 0);
        #0.001;
        forever begin
            samples++;
            // Use ^ of the outputs, which is X if any is X or Z, because Icarus 13's $isunknown of
            // a concatenation is always 1.
            if ((^{bias_en, chop_ck, filt_en, pre, ready}) === 1'bx) begin
                unknowns++;
                if (unknowns <= 10)
                    $display("UNKNOWN at %0t: bias_en %b chop_ck %b filt_en %b pre %b ready %b",
                             $time, bias_en, chop_ck, filt_en, pre, ready);
            end
            #(T / 8);
        end
    end

    initial begin
        #(5.3 * T) pd = 0;          // release PD between edges
        #(25 * T) vrok = 1;
        #(100 * T) pd = 1;          // and power down again
        #(3 * T);
        if (samples < 100) begin
            $display("reset test took too few samples: %0d", samples);
            $fatal(1);
        end
        $display("unknowns = %0d", unknowns);
        $finish;
    end
endmodule
