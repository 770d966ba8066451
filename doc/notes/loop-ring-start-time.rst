Ring start time differs between decks
=====================================

The loop bench's short transistor run placed the reference on feedback edges predicted from the open-loop run, but its first cycle read fb 1.53 ns late at tt, 1.02 ns at ss and 1.73 ns at ff (loop bench at tt, ss and ff). The pump then spent the four cycles meant for the spur on acquisition, and the spur read -9 to -12 dBc.

The ring sits at its metastable point at the operating point and starts from numerical noise. The open-loop run keeps the bias bypass closed and the pump off, while the short run opens the bypass with the filter node preset and runs the pump from the start. The ring's first edge moved by 2.3 ns at tt and 1.8 ns at ff between the two decks.

The bench now runs the short run's own deck first with the reference held low, to its first feedback edge (about 40 ns, under a CPU-minute), and places the reference on that edge and its successors.
