"""filcoil-lna design and measurement tools."""
