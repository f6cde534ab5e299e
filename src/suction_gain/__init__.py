"""suction-gain: sizing, layout and sign-off of positive-feedback gain-enhanced OTAs on SKY130."""
