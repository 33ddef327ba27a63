// Self-checking testbench of the real-number model (model/atamul.sv), run by make test in Icarus.
// The parameters are this test's own round numbers, not the circuit's: the test checks that the
// model does what its equations say. After reset (en low with range known, then en high) every
// output must stay known at every step until the test makes range unknown on purpose.

`timescale 1ns / 1ps

module model_tb;
    real v_y, i_x, i_g, v_z, vcm;
    real i_y, v_x, v_g, i_z, i_ibo;
    logic range, en;

    localparam real IB_H = 100e-6, IB_L = 25e-6;
    localparam real POLE_H = 50e6, POLE_L = 20e6;

    atamul #(
        .I_B_HIGH(IB_H), .I_BO_HIGH(96e-6), .GAIN_HIGH(1.02), .X_OFFSET_HIGH(0.0), .G_OFFSET_HIGH(0.0),
        .L1_HIGH(0.0), .L3_HIGH(0.0), .L4_HIGH(0.0), .L6_HIGH(0.0), .Z_OFFSET_HIGH(0.0),
        .POLE_HZ_HIGH(POLE_H), .R_X_HIGH(900.0), .R_G_HIGH(600.0), .R_Z_HIGH(250e3),
        .I_B_LOW(IB_L), .I_BO_LOW(24e-6), .GAIN_LOW(0.98), .X_OFFSET_LOW(0.1e-6), .G_OFFSET_LOW(-0.2e-6),
        .L1_LOW(0.04), .L3_LOW(-0.004), .L4_LOW(0.003), .L6_LOW(-0.0004), .Z_OFFSET_LOW(0.3e-6),
        .POLE_HZ_LOW(POLE_L), .R_X_LOW(1500.0), .R_G_LOW(1400.0), .R_Z_LOW(1e6)
    ) dut (
        .v_y(v_y), .i_y(i_y), .i_x(i_x), .v_x(v_x), .i_g(i_g), .v_g(v_g),
        .v_z(v_z), .i_z(i_z), .vcm(vcm), .i_ibo(i_ibo), .range(range), .en(en));

    integer checks = 0;
    logic watching = 1'b0;

    task automatic near(input string what, input real got, input real want, input real tolerance);
        checks = checks + 1;
        if (!(got == got) || (got - want > tolerance) || (want - got > tolerance))
            $fatal(1, "model test: %s is %g, not %g within %g", what, got, want, tolerance);
    endtask

    task automatic unknown(input string what, input real got);
        checks = checks + 1;
        if (got == got) $fatal(1, "model test: %s is %g with range or en unknown, not NaN", what, got);
    endtask

    // no output may be unknown after reset while the test watches
    always #(0.5) begin
        if (watching && (i_y != i_y || v_x != v_x || v_g != v_g || i_z != i_z || i_ibo != i_ibo))
            $fatal(1, "model test: an output is unknown at %0t", $time);
    end

    function automatic real law(input real v, input real l1, input real l3, input real l4, input real l6);
        return l1 * v + v * v + l3 * v * v * v + l4 * v * v * v * v + l6 * v * v * v * v * v * v;
    endfunction

    real want, start, tau;

    initial begin
        // reset: disabled, range known, inputs at rest
        vcm = 0.9; v_y = 0.9; v_z = 0.9; i_x = 0.0; i_g = 0.0;
        range = 1'b1; en = 1'b0;
        #100;
        near("I(ibo) while disabled", i_ibo, 0.0, 1e-15);
        near("V_X while disabled", v_x, vcm, 1e-12);
        near("I_Z while disabled", i_z, 0.0, 1e-15);
        en = 1'b1;
        watching = 1'b1;

        // high range: the port matrix at known points
        v_y = 1.0; i_x = 150e-6; i_g = 96e-6;
        #1000;
        near("I_Y", i_y, 0.0, 0.0);
        near("V_X, high", v_x, 1.0 + 900.0 * 150e-6, 1e-12);
        near("V_G, high", v_g, 0.9 + 600.0 * 96e-6, 1e-12);
        near("I(ibo), high", i_ibo, 96e-6, 1e-15);
        near("I_Z at (150 uA, 96 uA), high", i_z, 1.02 * 150e-6 * 96e-6 / IB_H, 1e-12);

        // the sign of I_G swapped
        i_g = -96e-6;
        #1000;
        near("I_Z at (150 uA, -96 uA), high", i_z, -1.02 * 150e-6 * 96e-6 / IB_H, 1e-12);
        i_x = -150e-6;
        #1000;
        near("I_Z at (-150 uA, -96 uA), high", i_z, 1.02 * 150e-6 * 96e-6 / IB_H, 1e-12);

        // z conductance: 0.1 V above vcm adds 0.1 V / R_Z
        v_z = 1.0;
        #10;
        near("I_Z with z at vcm + 0.1 V", i_z, 1.02 * 150e-6 * 96e-6 / IB_H + 0.1 / 250e3, 1e-12);
        v_z = 0.9;

        // one pole: a step of I_X reaches 1 - 1/e of its change after tau
        i_x = 0.0; i_g = 96e-6;
        #1000;
        start = i_z;
        i_x = 100e-6;
        tau = 1e9 / (2.0 * 3.14159265358979 * POLE_H);
        #(tau);
        want = start + (1.02 * 100e-6 * 96e-6 / IB_H - start) * (1.0 - 1.0 / 2.718281828459045);
        near("I_Z one tau after a step", i_z, want, 0.01 * 100e-6);

        // low range: offsets and the squarer law's higher terms
        range = 1'b0;
        i_x = 40e-6; i_g = -30e-6; v_y = 0.8;
        #2000;
        want = 0.98 * IB_L / 4.0 * (law((40e-6 + 0.1e-6 + -30e-6 - 0.2e-6) / IB_L, 0.04, -0.004, 0.003, -0.0004)
                                   - law((40e-6 + 0.1e-6 + 30e-6 + 0.2e-6) / IB_L, 0.04, -0.004, 0.003, -0.0004)) + 0.3e-6;
        near("I_Z at (40 uA, -30 uA), low", i_z, want, 1e-12);
        near("V_X, low", v_x, 0.8 + 1500.0 * 40e-6, 1e-12);
        near("V_G, low", v_g, 0.9 + 1400.0 * -30e-6, 1e-12);
        near("I(ibo), low", i_ibo, 24e-6, 1e-15);
        i_x = 0.0; i_g = 0.0;
        #2000;
        near("I_Z at rest, low", i_z, 0.98 * IB_L / 4.0 * (law((0.1e-6 - 0.2e-6) / IB_L, 0.04, -0.004, 0.003, -0.0004)
                                   - law((0.1e-6 + 0.2e-6) / IB_L, 0.04, -0.004, 0.003, -0.0004)) + 0.3e-6, 1e-12);

        // enable low: the cell is off, and I_Z falls through the pole
        range = 1'b1; i_x = 200e-6; i_g = 96e-6;
        #1000;
        en = 1'b0;
        #1000;
        near("I_Z disabled", i_z, 0.0, 1e-12);
        near("I(ibo) disabled", i_ibo, 0.0, 0.0);
        near("V_X disabled", v_x, vcm, 0.0);
        near("V_G disabled", v_g, vcm, 0.0);
        en = 1'b1;
        #1000;
        near("I_Z enabled again", i_z, 1.02 * 200e-6 * 96e-6 / IB_H, 1e-12);

        // an unknown or floating range or en shows as NaN on every output
        watching = 1'b0;
        range = 1'bx;
        #10;
        unknown("I_Z", i_z); unknown("V_X", v_x); unknown("V_G", v_g); unknown("I_Y", i_y); unknown("I(ibo)", i_ibo);
        range = 1'b1; en = 1'bz;
        #10;
        unknown("I_Z", i_z); unknown("I(ibo)", i_ibo);
        en = 1'b1;
        #1000;
        watching = 1'b1;
        near("I_Z known again", i_z, 1.02 * 200e-6 * 96e-6 / IB_H, 1e-12);
        #100;
        $display("model test: %0d checks passed", checks);
        $finish;
    end
endmodule
