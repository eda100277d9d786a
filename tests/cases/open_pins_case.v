module open_pins_case (
    input  vref,
    input  pd,
    output pg_raw
);
    ldo_top regulator (.VREF(vref), .PD(pd), .PG_RAW(pg_raw));
endmodule
