// Glue block of the routed nets

module glue (
    sense_in,
    bus_data,
    park_data,
    park_enable_b,
    drive_data,
    logic_a,
    logic_b,
    logic_c,
    sense_out,
    bus_out,
    bus_copy,
    drive_1,
    drive_2,
    drive_3,
    drive_4,
    drive_5,
    drive_6,
    drive_7,
    logic_out
);
    input sense_in;
    input bus_data;
    input park_data;
    input park_enable_b;
    input drive_data;
    input logic_a;
    input logic_b;
    input logic_c;
    output sense_out;
    output bus_out;
    output bus_copy;
    output drive_1;
    output drive_2;
    output drive_3;
    output drive_4;
    output drive_5;
    output drive_6;
    output drive_7;
    output logic_out;

    wire sense_long;
    wire sense_tree;
    wire bus_enable;
    wire bus;
    wire logic_short;

    // long route and its branched tree
    weft_inv_1 sense_driver (.A(sense_in), .Y(sense_long));
    weft_inv_4 sense_repeater (.A(sense_long), .Y(sense_tree));
    weft_inv_2 enable_driver (.A(sense_tree), .Y(bus_enable));
    weft_inv_2 sense_receiver (.A(sense_tree), .Y(sense_out));

    // enabled bus driver
    weft_ebufn_1 bus_driver (.A(bus_data), .TE_B(bus_enable), .Z(bus));

    // parked bus drivers
    // park_enable_b is held high, so only bus_driver drives the bus.
    weft_ebufn_1 bus_park_1 (.A(park_data), .TE_B(park_enable_b), .Z(bus));
    weft_ebufn_1 bus_park_2 (.A(park_data), .TE_B(park_enable_b), .Z(bus));
    weft_ebufn_1 bus_park_3 (.A(park_data), .TE_B(park_enable_b), .Z(bus));

    // bus loads
    weft_inv_1 bus_load_1 (.A(bus), .Y(bus_out));
    weft_inv_1 bus_load_2 (.A(bus), .Y(bus_copy));

    // port drivers on the enable
    weft_ebufn_1 port_driver_1 (.A(drive_data), .TE_B(bus_enable), .Z(drive_1));
    weft_ebufn_1 port_driver_2 (.A(drive_data), .TE_B(bus_enable), .Z(drive_2));
    weft_ebufn_1 port_driver_3 (.A(drive_data), .TE_B(bus_enable), .Z(drive_3));
    weft_ebufn_1 port_driver_4 (.A(drive_data), .TE_B(bus_enable), .Z(drive_4));
    weft_ebufn_1 port_driver_5 (.A(drive_data), .TE_B(bus_enable), .Z(drive_5));
    weft_ebufn_1 port_driver_6 (.A(drive_data), .TE_B(bus_enable), .Z(drive_6));
    weft_ebufn_1 port_driver_7 (.A(drive_data), .TE_B(bus_enable), .Z(drive_7));

    // short logic net
    weft_nand2_1 logic_nand (.A(logic_a), .B(logic_b), .Y(logic_short));
    weft_nor2_1 logic_nor (.A(logic_short), .B(logic_c), .Y(logic_out));
endmodule
