* The cells of bench blk_frontend