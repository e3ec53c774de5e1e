`include "constants.vams"
`include "disciplines.vams"

// a fuse or code pin reads high above half the supply
`define HIGH(pin) (V(pin, vss) > 0.5 * V(vdd, vss) ? 1 : 0)

module kautrim(iout, vdd, vss, code0, code1, code2, code3, code4, code5, code6, code7, code8, code9, fuse0,
    fuse1, fuse2, fuse3, fuse4, fuse5, fuse6, fuse7, fuse8, fuse9, fuse10, fuse11, fuse12, fuse13,
    fuse14, fuse15, fuse16, fuse17, fuse18, fuse19, fuse20, fuse21, fuse22, fuse23, fuse24, fuse25,
    fuse26, fuse27, fuse28, fuse29, fuse30, fuse31, fuse32, fuse33, fuse34, fuse35, fuse36, fuse37,
    fuse38, fuse39, fuse40, fuse41, fuse42, fuse43, fuse44, fuse45, fuse46, fuse47, fuse48, fuse49,
    fuse50, fuse51, fuse52, fuse53, fuse54, fuse55, fuse56, fuse57, fuse58, fuse59, fuse60, fuse61,
    fuse62, fuse63, fuse64);
    inout iout, vdd, vss;
    input code0, code1, code2, code3, code4, code5, code6, code7, code8, code9;
    input fuse0, fuse1, fuse2, fuse3, fuse4, fuse5, fuse6, fuse7, fuse8, fuse9, fuse10, fuse11,
        fuse12, fuse13, fuse14, fuse15, fuse16, fuse17, fuse18, fuse19, fuse20, fuse21, fuse22,
        fuse23, fuse24, fuse25, fuse26, fuse27, fuse28, fuse29, fuse30, fuse31, fuse32, fuse33,
        fuse34, fuse35, fuse36, fuse37, fuse38, fuse39, fuse40, fuse41, fuse42, fuse43, fuse44,
        fuse45, fuse46, fuse47, fuse48, fuse49, fuse50, fuse51, fuse52, fuse53, fuse54, fuse55,
        fuse56, fuse57, fuse58, fuse59, fuse60, fuse61, fuse62, fuse63, fuse64;
    electrical iout, vdd, vss;
    electrical code0, code1, code2, code3, code4, code5, code6, code7, code8, code9;
    electrical fuse0, fuse1, fuse2, fuse3, fuse4, fuse5, fuse6, fuse7, fuse8, fuse9, fuse10, fuse11,
        fuse12, fuse13, fuse14, fuse15, fuse16, fuse17, fuse18, fuse19, fuse20, fuse21, fuse22,
        fuse23, fuse24, fuse25, fuse26, fuse27, fuse28, fuse29, fuse30, fuse31, fuse32, fuse33,
        fuse34, fuse35, fuse36, fuse37, fuse38, fuse39, fuse40, fuse41, fuse42, fuse43, fuse44,
        fuse45, fuse46, fuse47, fuse48, fuse49, fuse50, fuse51, fuse52, fuse53, fuse54, fuse55,
        fuse56, fuse57, fuse58, fuse59, fuse60, fuse61, fuse62, fuse63, fuse64;

    // segment currents at trim code 0, gain code gain_reference and IOUT v_reference
    parameter real cell0 = 7.875e-6, cell1 = 7.875e-6, cell2 = 7.875e-6, cell3 = 7.875e-6, cell4 = 7.875e-6, cell5 = 7.875e-6,
        cell6 = 7.875e-6, cell7 = 7.875e-6, cell8 = 7.875e-6, cell9 = 7.875e-6, cell10 = 7.875e-6, cell11 = 7.875e-6,
        cell12 = 7.875e-6, cell13 = 7.875e-6, cell14 = 7.875e-6;
    parameter real bit0 = 0.125e-6, bit1 = 0.25e-6, bit2 = 0.5e-6, bit3 = 1e-6, bit4 = 2e-6, bit5 = 4e-6;
    parameter real zero = 0;

    // output conductance of each segment
    parameter real g_cell0 = 0, g_cell1 = 0, g_cell2 = 0, g_cell3 = 0, g_cell4 = 0, g_cell5 = 0, g_cell6 = 0,
        g_cell7 = 0, g_cell8 = 0, g_cell9 = 0, g_cell10 = 0, g_cell11 = 0, g_cell12 = 0,
        g_cell13 = 0, g_cell14 = 0;
    parameter real g_bit0 = 0, g_bit1 = 0, g_bit2 = 0, g_bit3 = 0, g_bit4 = 0, g_bit5 = 0;
    parameter real g_zero = 0;

    // trim pieces of each cell, bit 0 first
    parameter real trim0_0 = 0.015625e-6, trim0_1 = 0.03125e-6, trim0_2 = 0.0625e-6, trim0_3 = 0.125e-6;
    parameter real trim1_0 = 0.015625e-6, trim1_1 = 0.03125e-6, trim1_2 = 0.0625e-6, trim1_3 = 0.125e-6;
    parameter real trim2_0 = 0.015625e-6, trim2_1 = 0.03125e-6, trim2_2 = 0.0625e-6, trim2_3 = 0.125e-6;
    parameter real trim3_0 = 0.015625e-6, trim3_1 = 0.03125e-6, trim3_2 = 0.0625e-6, trim3_3 = 0.125e-6;
    parameter real trim4_0 = 0.015625e-6, trim4_1 = 0.03125e-6, trim4_2 = 0.0625e-6, trim4_3 = 0.125e-6;
    parameter real trim5_0 = 0.015625e-6, trim5_1 = 0.03125e-6, trim5_2 = 0.0625e-6, trim5_3 = 0.125e-6;
    parameter real trim6_0 = 0.015625e-6, trim6_1 = 0.03125e-6, trim6_2 = 0.0625e-6, trim6_3 = 0.125e-6;
    parameter real trim7_0 = 0.015625e-6, trim7_1 = 0.03125e-6, trim7_2 = 0.0625e-6, trim7_3 = 0.125e-6;
    parameter real trim8_0 = 0.015625e-6, trim8_1 = 0.03125e-6, trim8_2 = 0.0625e-6, trim8_3 = 0.125e-6;
    parameter real trim9_0 = 0.015625e-6, trim9_1 = 0.03125e-6, trim9_2 = 0.0625e-6, trim9_3 = 0.125e-6;
    parameter real trim10_0 = 0.015625e-6, trim10_1 = 0.03125e-6, trim10_2 = 0.0625e-6, trim10_3 = 0.125e-6;
    parameter real trim11_0 = 0.015625e-6, trim11_1 = 0.03125e-6, trim11_2 = 0.0625e-6, trim11_3 = 0.125e-6;
    parameter real trim12_0 = 0.015625e-6, trim12_1 = 0.03125e-6, trim12_2 = 0.0625e-6, trim12_3 = 0.125e-6;
    parameter real trim13_0 = 0.015625e-6, trim13_1 = 0.03125e-6, trim13_2 = 0.0625e-6, trim13_3 = 0.125e-6;
    parameter real trim14_0 = 0.015625e-6, trim14_1 = 0.03125e-6, trim14_2 = 0.0625e-6, trim14_3 = 0.125e-6;

    // unit current against the gain code, and where the currents above were taken
    parameter real gain_ratio = 1.0155;
    parameter integer gain_reference = 16;
    parameter real v_reference = 0.9;

    integer code, gain, k;
    integer trim [0:14];
    real cells [0:14];
    real trims [0:59];
    real conductances [0:14];
    real bits [0:5];
    real bit_conductances [0:5];
    real scale, dv, total;

    analog begin
        // code and word, gain bit 4 and bit 3 of each cell code stored inverted
        code = `HIGH(code0) + 2 * `HIGH(code1) + 4 * `HIGH(code2) + 8 * `HIGH(code3) + 16 * `HIGH(code4) + 32 * `HIGH(code5) + 64 * `HIGH(code6) + 128 * `HIGH(code7) + 256 * `HIGH(code8) + 512 * `HIGH(code9);
        gain = `HIGH(fuse0) + 2 * `HIGH(fuse1) + 4 * `HIGH(fuse2) + 8 * `HIGH(fuse3) + 16 * (1 - `HIGH(fuse4));
        trim[0] = `HIGH(fuse5) + 2 * `HIGH(fuse6) + 4 * `HIGH(fuse7) + 8 * (1 - `HIGH(fuse8));
        trim[1] = `HIGH(fuse9) + 2 * `HIGH(fuse10) + 4 * `HIGH(fuse11) + 8 * (1 - `HIGH(fuse12));
        trim[2] = `HIGH(fuse13) + 2 * `HIGH(fuse14) + 4 * `HIGH(fuse15) + 8 * (1 - `HIGH(fuse16));
        trim[3] = `HIGH(fuse17) + 2 * `HIGH(fuse18) + 4 * `HIGH(fuse19) + 8 * (1 - `HIGH(fuse20));
        trim[4] = `HIGH(fuse21) + 2 * `HIGH(fuse22) + 4 * `HIGH(fuse23) + 8 * (1 - `HIGH(fuse24));
        trim[5] = `HIGH(fuse25) + 2 * `HIGH(fuse26) + 4 * `HIGH(fuse27) + 8 * (1 - `HIGH(fuse28));
        trim[6] = `HIGH(fuse29) + 2 * `HIGH(fuse30) + 4 * `HIGH(fuse31) + 8 * (1 - `HIGH(fuse32));
        trim[7] = `HIGH(fuse33) + 2 * `HIGH(fuse34) + 4 * `HIGH(fuse35) + 8 * (1 - `HIGH(fuse36));
        trim[8] = `HIGH(fuse37) + 2 * `HIGH(fuse38) + 4 * `HIGH(fuse39) + 8 * (1 - `HIGH(fuse40));
        trim[9] = `HIGH(fuse41) + 2 * `HIGH(fuse42) + 4 * `HIGH(fuse43) + 8 * (1 - `HIGH(fuse44));
        trim[10] = `HIGH(fuse45) + 2 * `HIGH(fuse46) + 4 * `HIGH(fuse47) + 8 * (1 - `HIGH(fuse48));
        trim[11] = `HIGH(fuse49) + 2 * `HIGH(fuse50) + 4 * `HIGH(fuse51) + 8 * (1 - `HIGH(fuse52));
        trim[12] = `HIGH(fuse53) + 2 * `HIGH(fuse54) + 4 * `HIGH(fuse55) + 8 * (1 - `HIGH(fuse56));
        trim[13] = `HIGH(fuse57) + 2 * `HIGH(fuse58) + 4 * `HIGH(fuse59) + 8 * (1 - `HIGH(fuse60));
        trim[14] = `HIGH(fuse61) + 2 * `HIGH(fuse62) + 4 * `HIGH(fuse63) + 8 * (1 - `HIGH(fuse64));

        cells[0] = cell0; cells[1] = cell1; cells[2] = cell2; cells[3] = cell3; cells[4] = cell4; cells[5] = cell5; cells[6] = cell6; cells[7] = cell7; cells[8] = cell8; cells[9] = cell9; cells[10] = cell10; cells[11] = cell11; cells[12] = cell12; cells[13] = cell13; cells[14] = cell14;
        conductances[0] = g_cell0; conductances[1] = g_cell1; conductances[2] = g_cell2; conductances[3] = g_cell3; conductances[4] = g_cell4; conductances[5] = g_cell5; conductances[6] = g_cell6; conductances[7] = g_cell7; conductances[8] = g_cell8; conductances[9] = g_cell9; conductances[10] = g_cell10; conductances[11] = g_cell11; conductances[12] = g_cell12; conductances[13] = g_cell13; conductances[14] = g_cell14;
        bits[0] = bit0; bits[1] = bit1; bits[2] = bit2; bits[3] = bit3; bits[4] = bit4; bits[5] = bit5;
        bit_conductances[0] = g_bit0; bit_conductances[1] = g_bit1; bit_conductances[2] = g_bit2; bit_conductances[3] = g_bit3; bit_conductances[4] = g_bit4; bit_conductances[5] = g_bit5;
        trims[0] = trim0_0; trims[1] = trim0_1; trims[2] = trim0_2; trims[3] = trim0_3;
        trims[4] = trim1_0; trims[5] = trim1_1; trims[6] = trim1_2; trims[7] = trim1_3;
        trims[8] = trim2_0; trims[9] = trim2_1; trims[10] = trim2_2; trims[11] = trim2_3;
        trims[12] = trim3_0; trims[13] = trim3_1; trims[14] = trim3_2; trims[15] = trim3_3;
        trims[16] = trim4_0; trims[17] = trim4_1; trims[18] = trim4_2; trims[19] = trim4_3;
        trims[20] = trim5_0; trims[21] = trim5_1; trims[22] = trim5_2; trims[23] = trim5_3;
        trims[24] = trim6_0; trims[25] = trim6_1; trims[26] = trim6_2; trims[27] = trim6_3;
        trims[28] = trim7_0; trims[29] = trim7_1; trims[30] = trim7_2; trims[31] = trim7_3;
        trims[32] = trim8_0; trims[33] = trim8_1; trims[34] = trim8_2; trims[35] = trim8_3;
        trims[36] = trim9_0; trims[37] = trim9_1; trims[38] = trim9_2; trims[39] = trim9_3;
        trims[40] = trim10_0; trims[41] = trim10_1; trims[42] = trim10_2; trims[43] = trim10_3;
        trims[44] = trim11_0; trims[45] = trim11_1; trims[46] = trim11_2; trims[47] = trim11_3;
        trims[48] = trim12_0; trims[49] = trim12_1; trims[50] = trim12_2; trims[51] = trim12_3;
        trims[52] = trim13_0; trims[53] = trim13_1; trims[54] = trim13_2; trims[55] = trim13_3;
        trims[56] = trim14_0; trims[57] = trim14_1; trims[58] = trim14_2; trims[59] = trim14_3;

        scale = pow(gain_ratio, gain - gain_reference);
        dv = V(iout, vss) - v_reference;
        total = scale * zero + g_zero * dv;

        // thermometer cells: cell k is on while the top four bits exceed k
        for (k = 0; k < 15; k = k + 1) begin
            if ((code >> 6) > k) begin
                total = total + scale * (cells[k] + (trim[k] & 1) * trims[4 * k] + ((trim[k] >> 1) & 1) * trims[4 * k + 1]
                    + ((trim[k] >> 2) & 1) * trims[4 * k + 2] + ((trim[k] >> 3) & 1) * trims[4 * k + 3]) + conductances[k] * dv;
            end
        end

        // binary bits
        for (k = 0; k < 6; k = k + 1) begin
            if (((code >> k) & 1) == 1) begin
                total = total + scale * bits[k] + bit_conductances[k] * dv;
            end
        end

        I(iout, vss) <+ total;
    end
endmodule
