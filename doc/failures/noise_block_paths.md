# Noise shares lost after the decoder joined the AC benches

When the AC benches began to drive gvs_top's own code pins, the RF blocks moved one level down, from
xdut.* to xdut.xrf.*. The noise bench's post script still grouped devices by the old paths, so at tt
96 % of the output noise landed in 'other' and every block share read 0, while the noise figure itself
(14.7 dB) was right. Nothing failed.

The block paths now follow gvs_top, the decoder has a share of its own (0.01 % at tt), and the post script
fails when more than 1 % of the output noise comes from devices that no block claims.
