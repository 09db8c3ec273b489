# TSPC output duty off centre

The first sizing gave a 1.0 GHz output duty of 55.8% at typical and 59% at slow, and with a 3.5 GHz clock at slow the first stage's output was 82% high so the second stage failed. The output node falls one stage after the clock edge but rises two stages after it, through the evaluate node. Widening the evaluate pull-down and the output pull-up to 2 um brought the duty to 52.7% at 2.5 GHz, slow, and the stage now divides up to 4.0 GHz at slow. Skewing the output inverter instead overshot to 40% and was not kept.
