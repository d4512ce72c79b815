// Equations of the readout channel, shared by the column model and its testbenches
`timescale 1ns / 1ps

package channel_pkg;

    // Parameter file: '#' comments, then one "name value" per line in SI units
    // Icarus has no unpacked structs, so the parameters are a class
    class params_t;
        real vdd;        // supply (V)
        real vref;       // virtual-ground level at x (V)
        real vrst;       // pixel reset level (V)
        real beta;       // readout triode beta (A/V^2)
        real vt;         // readout threshold magnitude (V)
        real u0;         // mobility degradation, first order (1/V)
        real u1;         // mobility degradation, second order (1/V^2)
        real copy_gain;  // pixel difference to iout: vg copy, memory droop, output mirror
        real i_inj;      // iout at zero difference: memory injection seen at iout (A)
        real th_gain;    // threshold copy into r per unit of iref, referred to iout
        real c_r;        // reset-node capacitance (F)
        real v_latch;    // latch input offset (V)
    endclass

    localparam int PARAM_COUNT = 12;

    // Parameter and frame files: blank lines and '#' comments carry no data
    function automatic bit is_data_line(string line);
        return !(line.len() == 0 || line[0] == "#" || line == "\n");
    endfunction

    // Icarus mishandles case on strings and constant string arrays, so names go through ifs
    function automatic int name_index(string name);
        if (name == "vdd")       return 0;
        if (name == "vref")      return 1;
        if (name == "vrst")      return 2;
        if (name == "beta")      return 3;
        if (name == "vt")        return 4;
        if (name == "u0")        return 5;
        if (name == "u1")        return 6;
        if (name == "copy_gain") return 7;
        if (name == "i_inj")     return 8;
        if (name == "th_gain")   return 9;
        if (name == "c_r")       return 10;
        if (name == "v_latch")   return 11;
        return -1;
    endfunction

    function automatic params_t read_params(string path);
        params_t p;
        int      file, code, count, line_number, index;
        bit      seen [PARAM_COUNT];
        real     values [PARAM_COUNT];
        string   line, name;
        real     value;

        p = new;
        foreach (seen[k])
            seen[k] = 0;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "read_params: cannot open %s", path);

        count = 0;
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            if (!is_data_line(line))
                continue;
            code = $sscanf(line, "%s %f", name, value);
            if (code != 2)
                $fatal(1, "read_params: %s line %0d is not 'name value': %s", path, line_number, line);
            index = name_index(name);
            if (index < 0)
                $fatal(1, "read_params: %s line %0d has an unknown name %s", path, line_number, name);
            values[index] = value;
            if (seen[index])
                $fatal(1, "read_params: %s gives %s twice", path, name);
            seen[index] = 1;
            count++;
        end
        $fclose(file);

        p.vdd = values[0];
        p.vref = values[1];
        p.vrst = values[2];
        p.beta = values[3];
        p.vt = values[4];
        p.u0 = values[5];
        p.u1 = values[6];
        p.copy_gain = values[7];
        p.i_inj = values[8];
        p.th_gain = values[9];
        p.c_r = values[10];
        p.v_latch = values[11];

        if (count != PARAM_COUNT)
            $fatal(1, "read_params: %s gives %0d of the %0d parameters", path, count, PARAM_COUNT);
        if (p.beta <= 0.0 || p.c_r <= 0.0 || p.vdd <= p.vref)
            $fatal(1, "read_params: %s has a non-positive beta, c_r or vdd - vref", path);
        return p;
    endfunction

    // Triode readout with its drain at vref and gate-voltage mobility degradation:
    // I = beta ((Vsg - Vt) Vsd - Vsd^2 / 2) / (1 + U0 (Vsg - Vt) + U1 (Vsg - Vt)^2)
    function automatic real pixel_current(params_t p, real vpd, real dvt);
        real vsg, vsd, overdrive;
        vsg = p.vdd - vpd;
        vsd = p.vdd - p.vref;
        overdrive = vsg - p.vt - dvt;
        if (overdrive <= vsd / 2.0)
            return 0.0;
        return p.beta * (overdrive * vsd - vsd * vsd / 2.0)
               / (1.0 + p.u0 * overdrive + p.u1 * overdrive * overdrive);
    endfunction

    // CDS output at iout: the held (integrated) current less the present (reset) one
    function automatic real cds_current(params_t p, real i_int, real i_rst);
        return p.copy_gain * (i_int - i_rst) + p.i_inj;
    endfunction

    // Net current into r: output copy less the threshold copy
    function automatic real net_current(params_t p, real i_out, real iref);
        return i_out - p.th_gain * iref;
    endfunction

    // Latch: the charge that the net current left on r against the input offset
    function automatic bit decide(params_t p, real charge);
        return charge / p.c_r > p.v_latch;
    endfunction

endpackage
