// =============================================================================
// dapple_seq.sv: wake-up sequencer on the patch's DVDD domain
// =============================================================================

// Use a 100 ps precision. In the whole-macro benches d_cosim runs this module in Icarus, which
// cannot step back when ngspice rejects a time step it has already passed, and allows a lag of
// less than one tick. At 1 ps a 30 ps lag stopped a run.
`timescale 1ns / 100ps

// Counting begins near cycle 20 after PD falls with the slowest allowed core start (150 us after
// bias_en at cycle 2) and the two synchronisers. N_CHOP then puts the start of chopping at cycle
// 30 and N_READY puts READY at cycle 72, and a faster core moves both earlier. N_READY - N_CHOP
// is 1.3 times the 32 cycles in which the (1 + G) Vos step of a 4 sigma OTA offset settles to
// 0.8 mV at slow, -20 C.
module dapple_seq #(
    parameter int N_CHOP  = 10,  // cycles of synchronised vrok before chopping starts
    parameter int N_READY = 52   // cycles of synchronised vrok before READY
) (
    input  logic clk,
    input  logic pd,
    input  logic vrok,
    output logic bias_en,
    output logic chop_ck,
    output logic filt_en,
    output logic pre,
    output logic ready
);
    localparam int W = $clog2(N_READY + 1);

    // pd's release passes two flops, so without CLK the analog blocks stay unbiased.
    logic [1:0]   run_sync;   // release of pd, two flops
    logic [1:0]   vrok_sync;  // release of vrok, two flops
    logic [W-1:0] count, count_d;
    logic         chop_q;     // chopping enabled
    logic         pre_q;
    logic         done_q;     // N_READY cycles of vrok counted
    logic         gate_l;     // clock-gate latch, open while clk is low

    wire vrok_s = vrok_sync[1];
    wire clear  = pd | ~vrok;

    // The count runs while synchronised vrok is high, saturates at N_READY, and clears without vrok.
    always_comb begin
        if (!vrok_s)                count_d = '0;
        else if (count == W'(N_READY)) count_d = count;
        else                        count_d = count + 1'b1;
    end

    // pd clears every register at once. It is also the power-on reset, because PD is held high
    // while DVDD ramps.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            run_sync <= '0;
            chop_q   <= 1'b0;
            pre_q    <= 1'b0;
        end else begin
            run_sync <= {run_sync[0], 1'b1};
            // The gate is enabled one count early, so it opens in CLK's low phase and chop_ck's
            // first rising edge comes at the edge where the count reaches N_CHOP.
            chop_q   <= count_d >= W'(N_CHOP - 1);
            pre_q    <= run_sync[0] && !(count_d >= W'(N_CHOP - 1));
        end
    end

    // A fall of vrok clears the count and the done flag at once, however short it is, so a dip
    // between two CLK edges still costs a fresh count of N_READY cycles. The synchroniser is
    // cleared with them, so vrok's return still passes two flops.
    always_ff @(posedge clk or posedge clear) begin
        if (clear) begin
            vrok_sync <= '0;
            count     <= '0;
            done_q    <= 1'b0;
        end else begin
            vrok_sync <= {vrok_sync[0], vrok};
            count     <= count_d;
            done_q    <= count_d >= W'(N_READY);
        end
    end

    // Glitch-free clock gate: the enable passes while clk is low, so chop_ck only ever starts or
    // stops with a whole low phase. pd clears it, so chop_ck is low in power-down.
    always_latch begin
        if (pd)       gate_l = 1'b0;
        else if (!clk) gate_l = chop_q;
    end

    // Outputs. ready is gated by vrok as well as by the count, so it falls at once with VROK.
    assign chop_ck = clk & gate_l;
    assign bias_en = run_sync[1];
    assign filt_en = run_sync[1];
    assign pre     = pre_q;
    assign ready   = done_q & vrok;
endmodule
