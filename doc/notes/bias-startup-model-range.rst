Bias start-up pull-up has no slow-corner model at L 20
======================================================

The first start-up pull-up was a pfet_01v8 of W 0.42 um and L 20 um, chosen for a current well under 1 uA. The bias bench ran at tt but stopped at ss with a fatal BSIM parameter check (Pclm negative) on that device, because the kit's slow-corner bin for such a long pfet is not valid. The pull-up was shortened to L 8 um, which loads at every corner and draws about 1 uA. The failure showed in the bias bench at ss (``python3 -m umbrack.benches.bias --corner ss``).
