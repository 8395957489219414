// dapple_seq: wake-up sequencer of the dapple-therm macro, on the patch's 1.2 V domain (DVDD).
//
// After PD falls it releases the analog bias, precharges the ripple filter while the bandgap core
// starts, then starts the chopper clock and, once the output has settled, raises READY.
//
//   pd      asynchronous: high clears every register at once (power-down, and the power-on reset:
//           PD is held high while DVDD ramps)
//   vrok    from the start-up circuit through ls_dn: the core's VR is in its started window
//   bias_en runs the analog blocks; pd's release passes two flops, so no CLK means no bias
//   filt_en closes the ripple filter's path (the same flop as bias_en)
//   pre     shorts the filter's resistors until chopping starts
//   chop_ck CLK through a glitch-free gate once the core has run N_CHOP cycles with vrok
//   ready   done AND vrok: falls at once when VROK falls; PD or VROK low clears the count
//
// Counting: vrok passes two flops (vrok_s); the counter runs only while vrok_s is high and clears
// when it is low. The gate is enabled one count early, so that it opens in CLK's low phase and
// chop_ck's first rising edge (the start of chopping) comes at the edge where the count reaches
// N_CHOP; READY rises at the edge where it reaches N_READY, N_READY - N_CHOP cycles later. With the
// slowest allowed core start (150 us = 15 cycles of 10 us after bias_en at cycle 2) and the two
// synchronisers, counting begins near cycle 20, so the thresholds are counts after synchronised
// vrok: 10 puts the start of chopping at cycle 30 and 52 puts READY at cycle 72 after PD falls.
// A faster core moves both earlier, keeping the 42 cycles of settling between them.
//
// N_READY - N_CHOP is set from the worst part at the slowest filter (slow, -20 C): the step of
// (1 + G) Vos at a 4 sigma OTA offset settles to 0.8 mV in about 32 cycles, and 1.3 times that
// is 42 cycles.

// Precision 100 ps: in the whole-macro benches d_cosim runs this module in Icarus, which cannot
// step back when ngspice rejects a time step it has already passed; a lag of less than one tick
// is allowed, and at 1 ps a 30 ps lag stopped a run (design notes, integration 14). The sequencer
// has no delays of its own, and 100 ps is nothing against CLK's 10 us period.
`timescale 1ns / 100ps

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

    logic [1:0]   run_sync;   // release of pd, two flops
    logic [1:0]   vrok_sync;  // vrok, two flops
    logic [W-1:0] count, count_d;
    logic         chop_q;     // chopping enabled
    logic         pre_q;
    logic         done_q;     // N_READY cycles of vrok counted
    logic         gate_l;     // clock-gate latch, open while clk is low

    wire vrok_s = vrok_sync[1];

    // The count runs while synchronised vrok is high, saturates at N_READY, and clears without vrok.
    always_comb begin
        if (!vrok_s)                count_d = '0;
        else if (count == W'(N_READY)) count_d = count;
        else                        count_d = count + 1'b1;
    end

    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            run_sync  <= '0;
            vrok_sync <= '0;
            count     <= '0;
            chop_q    <= 1'b0;
            pre_q     <= 1'b0;
            done_q    <= 1'b0;
        end else begin
            run_sync  <= {run_sync[0], 1'b1};
            vrok_sync <= {vrok_sync[0], vrok};
            count     <= count_d;
            chop_q    <= count_d >= W'(N_CHOP - 1);
            pre_q     <= run_sync[0] && !(count_d >= W'(N_CHOP - 1));
            done_q    <= count_d >= W'(N_READY);
        end
    end

    // Glitch-free clock gate: the enable passes while clk is low, so chop_ck only ever starts or
    // stops with a whole low phase. pd clears it, so chop_ck is low in power-down.
    always_latch begin
        if (pd)       gate_l = 1'b0;
        else if (!clk) gate_l = chop_q;
    end

    assign chop_ck = clk & gate_l;
    assign bias_en = run_sync[1];
    assign filt_en = run_sync[1];
    assign pre     = pre_q;
    assign ready   = done_q & vrok;
endmodule
