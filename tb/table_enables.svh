// Enables of a table word

function automatic logic [23:0] table_enables(input logic [23:0] word);
    return ~word;
endfunction
