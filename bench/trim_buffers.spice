* trim pins from buffers
xdrive5 trim5 code5 vdigital 0 sg13g2_buf_1
xdrive4 trim4 code4 vdigital 0 sg13g2_buf_1
xdrive3 trim3 code3 vdigital 0 sg13g2_buf_1
xdrive2 trim2 code2 vdigital 0 sg13g2_buf_1
xdrive1 trim1 code1 vdigital 0 sg13g2_buf_1
xdrive0 trim0 code0 vdigital 0 sg13g2_buf_1
