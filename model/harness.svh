// The model with its parameters from atamul_params.svh and a variable on every pin: the part that
// the model bench's testbenches (grid_tb.sv, spectrum_tb.sv) share, included inside their modules.
    real v_y, i_x, i_g, v_z, vcm;
    real i_y, v_x, v_g, i_z, i_ibo;
    logic range, en;

    atamul `ATAMUL_PARAMS dut (
        .v_y(v_y), .i_y(i_y), .i_x(i_x), .v_x(v_x), .i_g(i_g), .v_g(v_g),
        .v_z(v_z), .i_z(i_z), .vcm(vcm), .i_ibo(i_ibo), .range(range), .en(en));
