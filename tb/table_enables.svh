// Enables of a table word

function automatic logic [23:0] table_enables(input logic [13:0] code);
    logic       i_sign, q_sign;
    logic [5:0] i_mag, q_mag;
    {i_sign, i_mag, q_sign, q_mag} = code;
    return {~(i_mag & {6{~i_sign}}), ~(i_mag & {6{i_sign}}),
            ~(q_mag & {6{~q_sign}}), ~(q_mag & {6{q_sign}})};
endfunction
