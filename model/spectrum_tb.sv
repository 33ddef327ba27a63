// Drives the Atamul model with a sine at x and a sine at g, a four-quadrant product of two sines,
// and writes I_Z at uniform samples, one line each: the long spectrum of the model records
// (model/records.tcl).
//   +out=FILE +vcm=VOLTS +range=0|1
//   +fx=HZ +ax=AMPS        the sine into x
//   +fg=HZ +ag=AMPS        the sine into g
//   +settle=NS             time before the first sample
//   +sample=NS +samples=N  sample spacing and count
// z is held at vcm. The parameter list comes from atamul_params.svh in the include path.

`timescale 1ns / 1ps
`include "atamul_params.svh"

module atamul_spectrum;
    `include "harness.svh"

    localparam real PI = 3.14159265358979;
    string results;
    integer out, index, samples, rng;
    real fx, ax, fg, ag, settle, sample, mid;

    // the inputs follow their sines in steps of 0.25 ns
    always #(0.25) begin
        i_x = ax * $sin(2.0 * PI * fx * $realtime * 1e-9);
        i_g = ag * $sin(2.0 * PI * fg * $realtime * 1e-9);
    end

    initial begin
        if (!$value$plusargs("out=%s", results)) $fatal(1, "no +out=FILE");
        if (!$value$plusargs("vcm=%f", mid)) $fatal(1, "no +vcm=VOLTS");
        if (!$value$plusargs("range=%d", rng)) $fatal(1, "no +range=0|1");
        if (!$value$plusargs("fx=%f", fx) || !$value$plusargs("ax=%f", ax)) $fatal(1, "no +fx=HZ +ax=AMPS");
        if (!$value$plusargs("fg=%f", fg) || !$value$plusargs("ag=%f", ag)) $fatal(1, "no +fg=HZ +ag=AMPS");
        if (!$value$plusargs("settle=%f", settle)) $fatal(1, "no +settle=NS");
        if (!$value$plusargs("sample=%f", sample) || !$value$plusargs("samples=%d", samples)) $fatal(1, "no +sample=NS +samples=N");
        out = $fopen(results, "w");
        if (out == 0) $fatal(1, "cannot write %s", results);
        vcm = mid;
        v_y = mid;
        v_z = mid;
        i_x = 0.0;
        i_g = 0.0;
        range = rng[0];
        en = 1'b1;
        #(settle);
        for (index = 0; index < samples; index = index + 1) begin
            if (i_z != i_z) $fatal(1, "I_Z unknown at sample %0d", index);
            $fdisplay(out, "%.12e", i_z);
            #(sample);
        end
        $fclose(out);
        $finish;
    end
endmodule
