// Drives the Atamul model through the DC points of a file and writes its settled I_Z, one line a
// point: the model's side of the model bench (model/bench.tcl) and of the long records.
//   +points=FILE   lines "range i_x i_g v_z" (range 1 high, 0 low; A, A, V against vcm)
//   +out=FILE      lines "i_z" (A, into z)
//   +vcm=VOLTS     the array's mid-supply
//   +dwell=NS      time that each point is held before it is read (default 1000 ns)
// The parameter list comes from atamul_params.svh, which the model bench writes, in the include path.

`timescale 1ns / 1ps
`include "atamul_params.svh"

module atamul_grid;
    `include "harness.svh"

    string points, results;
    integer in, out, fields, count, rng;
    real x, g, z, dwell, mid;

    initial begin
        if (!$value$plusargs("points=%s", points)) $fatal(1, "no +points=FILE");
        if (!$value$plusargs("out=%s", results)) $fatal(1, "no +out=FILE");
        if (!$value$plusargs("vcm=%f", mid)) $fatal(1, "no +vcm=VOLTS");
        if (!$value$plusargs("dwell=%f", dwell)) dwell = 1000.0;
        in = $fopen(points, "r");
        if (in == 0) $fatal(1, "cannot read %s", points);
        out = $fopen(results, "w");
        if (out == 0) $fatal(1, "cannot write %s", results);
        vcm = mid;
        v_y = mid;
        en = 1'b1;
        count = 0;
        forever begin
            fields = $fscanf(in, " %d %f %f %f", rng, x, g, z);
            if (fields != 4) break;
            range = rng[0];
            i_x = x;
            i_g = g;
            v_z = mid + z;
            #(dwell);
            if (i_z != i_z) $fatal(1, "I_Z unknown at point %0d", count);
            $fdisplay(out, "%.12e", i_z);
            count = count + 1;
        end
        if (!$feof(in)) $fatal(1, "%s: line %0d is not 'range i_x i_g v_z'", points, count + 1);
        if (count == 0) $fatal(1, "%s holds no points", points);
        $fclose(in);
        $fclose(out);
        $finish;
    end
endmodule
