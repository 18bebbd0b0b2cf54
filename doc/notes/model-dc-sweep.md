# Model bench DC sweep

The model bench first swept the unity-gain buffer from 0 V to VDD in 25 mV steps, for the
offset table and the output swing in one run. Every point of the sweep needed dynamic gmin
stepping, and the 73 points took 69 s at tt, a third of the bench. The sweep now holds only
the eleven points of the offset table and a second sweep of the two rails, 12 s at tt.
