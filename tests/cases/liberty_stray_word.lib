library ("dipsel__tt_025C_1v80") {
    cell ("dipsel__plat_1") {
        area 18.768;
    }
}
