// Reset test of shalor_ctrl

`timescale 1ns / 1ps

module reset_test;

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        pclk = 1'b0;
    logic        presetn;
    logic        divider_running = 1'b0;
    logic        up_wide = 1'b0;
    logic        dn_wide = 1'b0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = 8'h00;
    logic [31:0] pwdata = 32'h0;

    logic [5:0]  band;
    logic        bias_en;
    logic        precharge;
    logic        pump_en;
    logic        out_en;
    logic [1:0]  postdiv_sel;
    logic        sel_req;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;

    integer      unknown_ref;
    integer      unknown_pclk;
    integer      unknown_outputs;

    shalor_ctrl dut (.*);

    // Run every clock, each at its own period, with div_clk stopped until the oscillator starts
    always #4.0 ref_clk = ~ref_clk;
    always #3.9 if (divider_running) div_clk = ~div_clk;
    always #5.0 pclk = ~pclk;

    // Count output bits that are X or Z
    function automatic integer unknown_bits(input logic [63:0] value, input integer width);
        integer count;
        count = 0;
        for (int index = 0; index < width; index++) begin
            if ($isunknown(value[index])) count = count + 1;
        end
        return count;
    endfunction

    task automatic check(input string moment);
        integer ref_count;
        integer pclk_count;
        ref_count = unknown_bits({band, precharge, pump_en, out_en}, 9);
        pclk_count = unknown_bits({bias_en, postdiv_sel, sel_req, pready, pslverr}, 6)
                     + unknown_bits({32'h0, prdata}, 32);
        $display("reset: %s: %0d unknown in the ref_clk and div_clk outputs, %0d in the pclk outputs",
                 moment, ref_count, pclk_count);
        unknown_ref = unknown_ref > ref_count ? unknown_ref : ref_count;
        unknown_pclk = unknown_pclk > pclk_count ? unknown_pclk : pclk_count;
    endtask

    initial begin
        unknown_ref = 0;
        unknown_pclk = 0;

        // Assert reset from an unknown level, as at power-up. A reset held low from time 0 makes
        // no edge, so a domain whose clock is stopped would never be reset in simulation.
        presetn = 1'b0;

        // Check while reset is held
        #25 check("reset held");

        // Release off every clock edge with div_clk stopped, as at power-up
        #40.3 presetn = 1'b1;
        #100 check("100 ns after release, div_clk stopped");

        // Start div_clk, then check each register address
        divider_running = 1'b1;
        #100 check("100 ns after div_clk starts");
        for (int address = 0; address < 16; address += 4) begin
            @(negedge pclk) paddr = address[7:0];
            #1 check($sformatf("reading 0x%02h", address[7:0]));
        end

        unknown_outputs = unknown_ref + unknown_pclk;
        $display("unknown_outputs = %0d", unknown_outputs);
        if (unknown_outputs != 0) $fatal(1, "reset: outputs are unknown after reset");
        $finish;
    end

endmodule
