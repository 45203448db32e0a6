placeholder

.. mc 40 begin

.. mc 40 end

.. mc 300 begin

.. mc 300 end
