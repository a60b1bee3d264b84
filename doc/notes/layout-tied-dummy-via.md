# Via1 without Metal2 on the tied dummies

## Cause

Once the gates of the input pair dummies were tied to their own strips in Metal1, the dummies had no gate track and no Metal2 stub, but the gate contact still drew its via1. DRC reported 4 M2.c1 errors (Metal2 endcap enclosure of Via1) at the dummies.

## Fix

`gate_contact` draws the via1 only for a gate that is routed.
